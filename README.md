# nevctia

nevctia is a four-lane received-power monitor front end for a quad optical transceiver on the SKY130 process. It turns each lane's monitor-photodiode current (0 to 400 nA full scale) into a held voltage of 0.4 V to 1.2 V for the chip's housekeeping ADC. One capacitive-feedback transimpedance amplifier (CTIA) with a 3.5 pF MIM integrating capacitor integrates each lane in turn for 7 us, four 2 pF sample-and-holds keep the results, and a rail-to-rail buffer drives the 2 pF ADC. A test mode steps a bench voltage onto a 350 fF on-chip capacitor, drawn from the same unit as the integrating capacitor, so that gain can be checked in the dark.

```
 IN0..IN3 --> lane switches (select, or park to VPARK) --+
                                                         v
 VTEST --> test injector --> Ctest --------------------> SUM --> OTA, Cint, reset switch --> OUT_INT
                                                                                               |
                               sample-and-hold x4 (2 pF, tracks OUT_INT in its own slot) <-----+
                                         |
                               read bus (joined at cycle 13) --> buffer --> OUT --> ADC (2 pF)

 bias (constant-gm with start-up) --> OTA, buffer
 sequencer (clk, rst_n, test_mode) --> ret, sel, sh, rd, tstep, valid, lane, test
```

## Results

The four leaves of the integrator core (OTA, capacitor array, reset switch and lane switches) are drawn and simulated from their extracted layout (capacitance only), and the bias, buffer, sample-and-holds and test injector from their schematics. Every figure below comes from `signoff run signoff/channel.toml`, in ngspice with the kit's combined models, at the three corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 95 C, low R and C). Start-up 0 us means that the bias current had passed half its value before the supply reached 90%.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Integration nonlinearity, 0.4 to 1.2 V (% FS) | at most 0.5 | 0.085 | 0.058 | 0.074 | met |
| Linear held-output swing (V) | at least 0.8 at slow | | 0.884 | | met |
| OTA DC gain over 0.4 to 1.2 V (dB) | at least 60 | 66.0 | 63.9 | 64.8 | met |
| Residue after a full-scale lane (mV) | at most 1 | 0.005 | 0.209 | 0.012 | met |
| Settling on 2 pF to 0.5 mV (us) | at most 2 | 1.67 | 1.62 | 1.67 | met |
| Held-output noise, estimate from .noise and kT/C (uV rms) | at most 200 at tt | 143 | | | met |
| Test-mode gain error (%) | within 1 | 0.06 | -0.19 | 0.22 | met |
| Test-mode gain error, 16 mismatch samples (%) | within 1 | -0.11 to 0.18 | | | met |
| Supply current (uA) | at most 200 at tt | 150 | | | met |
| Hold droop over 32 us at 95 C (mV), stretch | at most 0.5 | 0.054 | 0.037 | 0.055 | met |
| Gain error of four rising steps (%) | within 3 at tt, 20 at every corner | -0.28 | -11.9 | 14.4 | met |
| CTIA loop phase margin (deg) | at least 60 | 68.1 | 71.1 | 63.4 | met |
| Buffer loop phase margin (deg) | at least 60 | 77.3 | 77.6 | 76.2 | met |
| Bias start-up (us) | at most 10 | 0 | 0.13 | 0 | met |
| Buffer hand-over (V) | 0.6 to 0.8 | 0.753 | 0.769 | 0.753 | met |
| Buffer hand-over step, mismatch sigma (mV) | at most 1 | 0.72 | | | met |
| Full-scale lane read after a full-scale lane rather than a dark one (mV) | at most 1 | 0.016 | 0.083 | 0.007 | met |
| Dark lanes beside a lane at ten times full scale (mV) | at most 1 | 0.022 | 0.986 | 0.033 | met |
| Model against transistors, five currents (mV) | at most 3 | 0.91 | 0.50 | 0.91 | met |
| Dynamic range on the model (dB), stretch | at least 74 | 78.5 | 79.0 | 78.0 | met |
| Sequencer testbench around the model: failures / checks | 0 / at least 1000 | 0 / 51456 | | | met |
| Sequencer outputs unknown after reset | 0 | 0 | | | met |
| Routed sequencer, setup / hold slack at the flow's slow and fast corners (ns) | at least 0 | | 3.77 / 0.38 | 4.62 / 0.12 | met, 0 violations |

At 1.62 V and 95 C, which the three corners never visit, project rows hold the slow and fast processes to the same limits (ss / ff): OTA gain 65.1 / 64.9 dB, settling 1.70 / 1.68 us, residue 0.004 / 0.009 mV, read history 0.020 / 0.017 mV, droop 0.037 / 0.079 mV and overload residue 0.065 / 0.116 mV. The planted faults (a missing unit of the integrating capacitor, an unconnected park switch and a test step during reset) each fail their row in the same run. One crossing still misses outside CI: at ss, 1.98 V, -40 C a dark lane read after a clamped lane comes out 1.38 mV low (`make crossings`), which stands in `signoff/pending`. `signoff run signoff/core.toml` passes on the four drawn leaves: zero DRC errors in KLayout and Magic, LVS match, and an OTA gain of 65.9, 65.1 and 65.4 dB on the extracted OTA at tt, slow and fast.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the timing of a slot, the operating conditions, the electrical characteristics and the main curves. The run record in [doc/runs.rst](doc/runs.rst) holds the crossing tables, the noise terms and CPU times. The design and its timing are described in [doc/architecture.rst](doc/architecture.rst), the review of the plan in [doc/design_review.rst](doc/design_review.rst), the layout in [layout/README.md](layout/README.md), and every design failure met so far in [doc/failures/](doc/failures/). After `make check` the figures of each run are in `build/signoff/channel/spec/table.md`.

![steps testbench at typical](doc/steps.png)

![integrator core layout](doc/core_layout.png)

## Use

Two commands set up a fresh machine and run everything:

```
make sim      # four-lane transient at typical: prints the held outputs and writes doc/steps.png
make check    # unit tests, the sequencer testbenches in Icarus, then signoff run on each configuration
```

Other targets, outside CI:

| Target | Runs |
|---|---|
| `make model CORNER=tt` | the model bench at one corner: block runs, fitted parameters, the model against the transistor channel at five currents |
| `make records` | long records on the model at tt, slow and fast: a 161-point linearity sweep on every lane and 300 frames of random lane currents |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd, and `doc/sequencer_layout.png` |
| `make plots` | the datasheet's curves from the last `signoff run signoff/channel.toml` |
| `make crossings` | every block's testbench at the crossings that the three corners never visit |
| `make logic` | the sequencer's testbench around the model and its reset test in Icarus |

Both set-up commands install pytest, NumPy and matplotlib from PyPI on first use. `bash .ci/run` also installs the Debian packages that the project needs and then runs `make check`. `doc/steps.png` is written by `make sim` (`benches/plot_steps.py`).

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, OpenROAD-flow-scripts with OpenROAD and Yosys (in `$FLOW_HOME`, else `/opt/orfs/flow`), Python 3 with NumPy and matplotlib, the klayout Python module (from `$PYTHON_EXE` where it is set, else installed from PyPI by `make layout`), Magic and netgen for the extraction that signoff runs, the SKY130 kit in `$PDK_ROOT`, and `signoff`, the sign-off command installed on the build machine. `signoff run` judges every row of the specification over the corners and the mismatch run and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, the list of what is not met or not built yet, which `make check` prints after each run.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the whole channel |
| `layout/` | the script that draws the integrator core, and its plot |
| `rtl/` | the sequencer |
| `model/` | the real-number model, its testbench under the sequencer, the parameter fit, the model bench and the long records |
| `flow/` | the sequencer's OpenROAD flow script, constraints and layout plot |
| `benches/` | the ngspice testbenches and their measurement scripts |
| `tb/` | the sequencer's self-checking testbench around the model, and its reset test |
| `signoff/` | the sign-off configurations (channel and drawn core), the locked limits and the pending list |
| `tests/` | unit tests of the measurement scripts, with planted faults in `tests/faults/` |
| `doc/` | datasheet, architecture, design review, design failures, run records and the datasheet's plots with their generator |
