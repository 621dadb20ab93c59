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

Every figure below comes from the schematic (no block is drawn yet), simulated in ngspice with the kit's combined models by `signoff run signoff/channel.toml`, at the three corners of the specification: tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 95 C, low R and C). Start-up 0 us means that the bias current had passed half its value before the supply reached 90%.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Integration nonlinearity, 0.4 to 1.2 V (% FS) | at most 0.5 | 0.002 | 0.062 | 0.004 | met |
| Linear held-output swing (V) | at least 0.8 at slow | | 0.884 | | met |
| OTA DC gain over 0.4 to 1.2 V (dB) | at least 60 | 66.6 | 64.9 | 63.2 | met |
| Residue after a full-scale lane (mV) | at most 1 | 0.029 | 0.246 | 0.001 | met |
| Settling on 2 pF to 0.5 mV (us) | at most 2 | 1.31 | 1.45 | 1.23 | met |
| Held-output noise, estimate from .noise and kT/C (uV rms) | at most 200 at tt | 178 | | | met |
| Test-mode gain error (%) | within 1 | -0.14 | -0.25 | 0.12 | met |
| Test-mode gain error, 16 mismatch samples (%) | within 1 | -0.23 to 0.18 | | | met |
| Read-bus capacitance, every hold off (fF) | printed beside the test gain | 774 | 850 | 831 | larger than the 40 fF planned, harmless since the bus never shares charge with a floating hold |
| Supply current (uA) | at most 200 at tt | 139 | | | met |
| Hold droop over 32 us at 95 C (mV), stretch | at most 0.5 | 0.095 | 0.098 | 0.092 | met |
| Gain error of four rising steps (%) | within 3 at tt, 20 at every corner | -0.03 | -11.6 | 14.0 | met |
| CTIA loop phase margin (deg) | at least 60 | 72.2 | 74.5 | 66.0 | met |
| Buffer loop phase margin (deg) | at least 60 | 77.3 | 78.6 | 74.7 | met |
| Bias start-up (us) | at most 10 | 0 | 0.13 | 0 | met |
| Buffer hand-over (V) | 0.6 to 0.8 | 0.747 | 0.767 | 0.744 | met |
| Buffer hand-over step, mismatch sigma (mV) | at most 1 | 0.37 | | | met |
| Full-scale lane read after a full-scale lane rather than a dark one (mV) | at most 1 | 0.001 | 0.039 | 0.00002 | met |
| Dark lanes beside a lane at ten times full scale (mV) | at most 1 | 6.5 | 42 | 734 | open |
| Model agreement, logic bench, sequencer flow | | | | | not built yet |
| Dynamic range on the model (dB), stretch | at least 74 | | | | not built yet |

The figures of each run are in `build/signoff/channel/spec/table.md` after `make check`. The design and its timing are described in [doc/architecture.rst](doc/architecture.rst), the review of the plan in [doc/design_review.rst](doc/design_review.rst), and every design failure met so far in [doc/failures/](doc/failures/).

![steps testbench at typical](doc/steps.png)

## Use

Two commands set up a fresh machine and run everything:

```
make sim      # four-lane transient at typical: prints the held outputs and writes doc/steps.png
make check    # unit tests, the sequencer testbench in Icarus, then signoff run on each configuration
```

Both install pytest, NumPy and matplotlib from PyPI on first use. `bash .ci/run` also installs the Debian packages that the project needs and then runs `make check`. `doc/steps.png` is written by `make sim` (`benches/plot_steps.py`).

## Tools

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Python 3 with NumPy and matplotlib, the SKY130 kit in `$PDK_ROOT`, and `signoff`, the sign-off command installed on the build machine. `signoff run` judges every row of the specification over the corners and the mismatch run and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, the list of what is not met or not built yet, which `make check` prints after each run.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the whole channel |
| `rtl/` | the sequencer |
| `benches/` | the ngspice testbenches and their measurement scripts |
| `tb/` | the sequencer's self-checking testbench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests of the measurement scripts, with planted faults in `tests/faults/` |
| `doc/` | architecture, design review, design failures and run records |
