# nevctia

nevctia is a four-lane received-power monitor front end for a quad optical transceiver on the SKY130 process. It turns each lane's monitor-photodiode current (0 to 400 nA full scale) into a held voltage of 0.4 V to 1.2 V for the chip's housekeeping ADC. One capacitive-feedback transimpedance amplifier (CTIA) with a 3.5 pF MIM integrating capacitor integrates each lane in turn for 7 us, four 2 pF sample-and-holds keep the results, and a rail-to-rail buffer drives the 2 pF ADC. A test mode steps a bench voltage onto a 350 fF on-chip capacitor, drawn from the same unit as the integrating capacitor, so that gain can be checked in the dark.

```
 IN0..IN3 --> lane switches (select, or park to VPARK) --+
                                                         v
 VTEST --> test injector --> Ctest --------------------> SUM --> OTA, Cint, reset switch --> OUT_INT
                                                                                               |
                               sample-and-hold x4 (2 pF, tracks OUT_INT in its own slot) <-----+
                                         |
                               read bus (joined in cycle 12) --> buffer --> OUT --> ADC (2 pF)

 bias (constant-gm with start-up) --> OTA, buffer
 sequencer (clk, rst_n, test_mode, trip) --> ret, sel, sh, rd, tstep, valid, lane, test, over
```

## Results

Every block of the channel is drawn, and every testbench simulates extracted layout (capacitance only). A testbench of the whole channel or of the integrator core simulates that level's extraction as one cell, top-level wiring included, and a testbench of one block simulates the block's own extraction. Every figure below comes from one CI run on a clean clone of commit ce6ae15 (`bash .ci/run` with an empty HOME), in ngspice with the kit's combined models, at the three corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 95 C, low R and C). The source column says what each testbench simulates: "channel extracted" for the whole channel or the integrator with its holds and buffer, "blocks extracted" for a testbench of single blocks, and "model" for the real-number model. The "before" column gives tt, slow and fast from the CI run on commit 02b4e15, with the integrator core's leaves extracted and the other blocks from their schematics, joined by estimated wire loads.

| Row | Limit | tt | slow | fast | Source | Before | Status |
|---|---|---|---|---|---|---|---|
| Integration nonlinearity, 0.4 to 1.2 V (% FS) | at most 0.5 | 0.038 | 0.040 | 0.041 | channel extracted | 0.020, 0.025, 0.024 | met |
| Linear held-output swing (V) | at least 0.8 at slow | | 0.865 | | channel extracted | 0.865 | met |
| OTA DC gain over 0.4 to 1.2 V, in the channel (dB) | at least 60 | 66.0 | 63.9 | 64.8 | channel extracted | 66.0, 63.9, 64.8 | met |
| Residue after a full-scale lane (mV) | at most 1 | 0.411 | 0.432 | 0.448 | channel extracted | 0.035, 0.122, 0.008 | met |
| Settling on 2 pF to 0.5 mV (us) | at most 2 | 1.93 | 1.96 | 1.97 | channel extracted | 1.48, 1.58, 1.43 | met |
| Held-output noise, estimate from .noise and kT/C (uV rms) | at most 200 at tt | 159.2 | | | channel extracted | 164.1 | met |
| Test-mode gain error (%) | within 1 | -0.29 | -0.37 | -0.27 | channel extracted | -0.15, -0.33, -0.13 | met |
| Test-mode gain error, 16 mismatch samples (%) | within 1 | -0.39 to -0.17 | | | channel extracted | -0.24 to 0.08 | met |
| Supply current (uA) | at most 200 at tt | 174 | | | channel extracted | 174 | met |
| Hold droop over 32 us at 95 C (mV), stretch | at most 0.5 | 0.147 | 0.162 | 0.133 | blocks extracted | 0.072, 0.076, 0.065 | met |
| Gain error of four rising steps (%) | within 3 at tt, 20 at every corner | -0.51 | -12.1 | 13.5 | channel extracted | -0.46, -12.0, 13.5 | met |
| CTIA loop phase margin, with the stopped state (deg) | at least 60 | 66.3 | 70.5 | 62.9 | blocks extracted | 65.4, 69.7, 62.0 | met |
| Buffer loop phase margin at 0.4, 0.75 and 1.2 V (deg) | at least 60 | 71.9 | 74.5 | 67.5 | blocks extracted | 72.8, 75.3, 68.6 | met |
| Bias start-up (us) | at most 10 | 0.00 | 0.16 | 0.00 | blocks extracted | 0, 0.13, 0 | met |
| Buffer hand-over (V) | 0.6 to 0.8 | 0.751 | 0.761 | 0.754 | blocks extracted | 0.751, 0.764, 0.755 | met |
| Buffer hand-over step, mismatch sigma (mV) | at most 1 | 0.75 | | | blocks extracted | 0.59 | met |
| Full-scale lane read after a full-scale lane rather than a dark one (mV) | at most 1 | 0.011 | 0.091 | 0.020 | channel extracted | 0.011, 0.022, 0.001 | met |
| Dark lanes beside a lane at ten times full scale, each dark in the frame before (mV) | at most 1 | 0.965 | 1.122 | 1.662 | channel extracted | 0.034, 0.491, 0.143 | missed at slow and fast, in signoff/pending. These figures hold where the dark lane was dark in the frame before or the lane read before it was not stopped. A dark lane that was itself above full scale in the frame before, read right after such a lane, fails the row by several times at slow, because the 500 ns reset does not bring the integrator output and that lane's hold back from near the trip level. |
| Largest fall of a reading below the next dimmer one, 0.9 to 10 times full scale (mV) | at most 1 | -1.47 | -0.56 | -1.06 | channel extracted | -1.50, -0.40, -1.09 | met |
| Lowest reading from twice full scale up, less the full-scale reading (V) | at least 0.1 | 0.311 | 0.176 | 0.417 | channel extracted | 0.311, 0.175, 0.417 | met |
| Model against transistors, a dark and a test-mode frame, five currents and twice full scale (mV) | at most 3 | 0.89 | 0.94 | 1.05 | model against channel extracted | 0.84, 0.33, 1.21 | met |
| Dynamic range on the model (dB), stretch | at least 74 | 76.8 | 76.5 | 76.8 | model | 76.5, 76.3, 76.6 | met |
| Sequencer testbench around the model: failures / checks | 0 / at least 1000 | 0 / 57934 | | | RTL in Icarus | 0 / 57934 | met |
| Sequencer outputs unknown after reset | 0 | 0 | | | RTL in Icarus | 0 | met |
| Routed sequencer, worst setup / hold slack over the flow's slow and fast corners (ns) | at least 0 | 3.77 / 0.10 | | | routed sequencer | 3.77 / 0.10 | met, 0 violations |

`signoff run signoff/channel.toml` ended SIGNOFF OPEN with 32 of 34 spec items and 4 of 4 planted faults, `signoff run signoff/core.toml` and `signoff run signoff/layout.toml` SIGNOFF PASS. The two open items are the overload row and its hot low-supply twin. Drawn, a dark lane read while the next lane ramps to the trip level follows the integrator output by about 0.08%, through 0.89 fF inside each sample-and-hold between its hold node and its input and 0.74 fF between the bus and OUT_INT (design-failure note "Held reading follows the integrator output once the channel is drawn"). The same path raises the residue and the settling time, which stay within their rows.

At the three corners, a lane above full scale is stopped by the over-range comparator and reads at least 0.1 V above a full-scale lane, and a brighter lane never reads more than 1 mV below a dimmer one. The sequencer's OVER output flags such a reading. At 1.62 V and 95 C, which the three corners never visit, project rows hold the slow and fast processes to the same limits (ss / ff): OTA gain in the channel 65.1 / 64.9 dB, settling 1.84 / 1.94 us, residue 0.359 / 0.451 mV, read history 0.013 / 0.014 mV, droop 0.162 / 0.187 mV, overload residue 0.83 / 3.64 mV (open), largest fall -1.61 / -0.09 mV and over-range margin 0.292 / 0.119 V. The planted faults (a missing unit of the integrating capacitor, an unconnected park switch drawn into the schematic and the core, a test step during reset and an over-range latch set from the comparator's first stage) each fail their row in the same run, and so do the two layout faults (a Cint unit's top plate and a hold capacitor's top plate left unconnected) in LVS.

Every drawn cell and the channel have zero DRC errors in the kit's KLayout deck and in Magic and match their schematics in LVS (channel 342 devices, 25 pins), and the channel's LEF passes signoff's check. `signoff/layout.toml` also holds one row on the channel extracted as one cell: the gain error of the four-lane steps, -0.51, -12.06 and 13.49% at tt, slow and fast, within 20%. A second CI run on a clean clone of commit 9d6cd17, after the model bench was made to run its block testbenches side by side, gave the same figures in 18 min 22 s of wall time and 109 CPU-minutes on 8 cores, and a third on commit b928390 (layout constants renamed with the GDS unchanged, records) gave them again in 21 min 26 s and 122 CPU-minutes, so the run's time lies near the 20-minute aim and can exceed it. `signoff/pending` also lists the settling at two cold low-supply crossings (2.89 and 2.22 us on the drawn channel), the overload case at fs, 1.62 V, 95 C, the over-range margin at ss with low R and C, the noise aim and a test-mode slot read after a bright lane.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the timing of a slot, the operating conditions, the electrical characteristics and the main curves. The run record in [doc/runs.rst](doc/runs.rst) holds the crossing tables, the noise terms and CPU times. The design and its timing are described in [doc/architecture.rst](doc/architecture.rst), the review of the plan in [doc/design_review.rst](doc/design_review.rst), the layout in [layout/README.md](layout/README.md), and every design failure met so far in [doc/failures/](doc/failures/). After `make check` the figures of each run are in `build/signoff/channel/spec/table.md`.

![steps testbench at typical](doc/steps.png)

![over-range transfer at tt, slow and fast](doc/overrange.png)

![channel layout](doc/channel_layout.png)

## Use

Two commands set up a fresh machine and run everything:

```
make sim      # four-lane transient at typical: prints the held outputs and writes doc/steps.png
make check    # unit tests, the sequencer testbenches in Icarus, then signoff run on each configuration
```

Other targets, outside CI:

| Target | Runs |
|---|---|
| `make model CORNER=tt` | the model bench at one corner: block runs, model parameters, the model against the transistor channel at five currents, at twice full scale and in test mode |
| `make records` | long records on the model at tt, slow and fast: a 161-point linearity sweep on every lane and 300 frames of random lane currents |
| `make flow` | the sequencer through the stock OpenROAD flow on sky130hd, and `doc/sequencer_layout.png` |
| `make plots` | the datasheet's curves from the last `signoff run signoff/channel.toml` |
| `make crossings` | every block's testbench at the crossings that the three corners never visit, and the switch timing on the schematic |
| `make logic` | the sequencer's testbench around the model and its reset test in Icarus |

Both set-up commands install pytest, NumPy and matplotlib from PyPI on first use. `bash .ci/run` also installs the Debian packages that the project needs and then runs `make check`. `doc/steps.png` is written by `make sim` (`benches/plot_steps.py`).

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, OpenROAD-flow-scripts with OpenROAD and Yosys (in `$FLOW_HOME`, else `/opt/orfs/flow`), Python 3 with NumPy and matplotlib, the klayout Python module (from `$PYTHON_EXE` where it is set, else installed from PyPI by `make layout`), Magic for the channel's LEF and, with netgen, for the extraction that signoff runs, the SKY130 kit in `$PDK_ROOT`, and `signoff`, the sign-off command installed on the build machine. `signoff run` judges every row of the specification over the corners and the mismatch run and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, the list of what is not met or not built yet, which `make check` prints after each run.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the whole channel |
| `layout/` | the script that draws the integrator core and the buffer amplifier, and the core's plot |
| `rtl/` | the sequencer |
| `model/` | the real-number model, its testbench under the sequencer, the parameter fit, the model bench and the long records |
| `flow/` | the sequencer's OpenROAD flow script, constraints and layout plot |
| `benches/` | the ngspice testbenches and their measurement scripts |
| `tb/` | the sequencer's self-checking testbench around the model, and its reset test |
| `signoff/` | the sign-off configurations (the channel, the drawn core and the other drawn blocks with the channel cell), the locked limits and the pending list |
| `tests/` | unit tests of the measurement scripts and of the layout's netlist reader, with planted faults in `tests/faults/` |
| `doc/` | datasheet, architecture, design review, design failures, run records and the datasheet's plots with their generator |
