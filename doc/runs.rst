Run record
==========

Every block of the channel is drawn, and from commit ce6ae15 every testbench simulates extracted layout, capacitance only: a testbench of the whole channel or of the integrator core simulates that level's extraction as one cell, and a block testbench the block's own. Before that only the leaves of the integrator core were extracted and the other blocks were simulated from their schematics with estimated wire loads. Every figure below comes from ngspice with the kit's combined models through ``signoff``, and names its run. Each run is named by the commit it ran on.

Drawn channel
-------------

The CI run on a clean clone of commit ce6ae15 (``bash .ci/run`` with an empty HOME) passed 271 unit tests and the sequencer testbench with 0 failures in 57934 checks and 0 unknown outputs after reset. ``signoff run signoff/channel.toml`` ended SIGNOFF OPEN (lock 2 of 2, spec 32 of 34, faults 4 of 4), with the two overload rows open in ``signoff/pending``, and ``signoff run signoff/core.toml`` and ``signoff run signoff/layout.toml`` ended SIGNOFF PASS. The three configurations ran at once. The run took 24 min 25 s of wall time and 129 CPU-minutes (7647 s user, 121 s system) on 8 cores, of which the channel's spec took 892 s and its faults 532 s. The README's results table, the datasheet and the curves from ``doc/plots.py`` come from this run. After it, the model bench was changed to run its block testbenches and its channel run side by side, which took the slow corner from 263 s in the CI run to 171 s alone. A second CI run on a clean clone of commit 9d6cd17 gave every figure of values.csv unchanged and the same verdicts, in 18 min 22 s of wall time and 109 CPU-minutes (6453 s user, 107 s system), with the channel's spec in 749 s and its faults in 309 s. A third CI run on a clean clone of commit b928390 gave the same values.csv and verdicts in 21 min 26 s of wall time and 122 CPU-minutes (7188 s user, 124 s system), with the channel's spec in 822 s and its faults in 414 s.

Every drawn cell has zero DRC errors in the kit's KLayout deck and in Magic and matches its schematic in LVS: ota 38, cap_array 11, reset_switch 9, lane_switch 20 and overrange 49 devices (``signoff/core.toml``), sample_hold 21, buffer_amp 36, bias 15, test_injector 15 and the channel 342 (``signoff/layout.toml``). The channel's LEF has 25 pins and passes signoff's check. The row on the channel in ``signoff/layout.toml`` gives a four-lane gain error of -0.51, -12.06 and 13.49% at tt, slow and fast, the same as the steps testbench of ``signoff/channel.toml``, which simulates the same extraction.

The locked rows with the channel extracted, and the figures before, are in the README's results table. The rows that moved most are the residue (0.411 to 0.448 mV against 0.008 to 0.122 mV), the settling (1.93 to 1.97 us against 1.43 to 1.58 us) and the overload residue (0.965 to 1.662 mV against 0.034 to 0.491 mV), all through the coupling of the held reading to the integrator output that the design-failure note "Held reading follows the integrator output once the channel is drawn" describes. The noise fell from 164.1 to 159.2 uV, and the droop at 95 C rose from 0.065 to 0.076 mV to 0.133 to 0.162 mV, because the drawn switches have larger junctions than the schematic's.

``make crossings`` on commit 261a4a2 (the drawn channel, 8 cores, outside CI) ran the block testbenches (ota, ctia_loop, buffer_loop, buffer_dc, startup and droop) and the switch timing at the twelve crossings, each block from its extraction. The only row missed is the CTIA loop's margin at fs, 1.62 V, 95 C, 59.9 degrees against the row's 60 and within the crossing limit of 45 (59.1 before the channel was drawn). Elsewhere the CTIA loop keeps 62.8 to 71.1 degrees, the buffer loop 66.7 to 75.4 degrees, the hand-over lies between 0.704 and 0.792 V with a step of at most 0.067 mV, the lowest OTA gain is 63.1 dB (sf, 1.62 V, -40 C) and the droop at 95 C at most 0.216 mV (fs, 1.62 V). The figures are in ``build/crossings/figures.txt`` of that run.

The readout and testmode testbenches then ran at the same twelve crossings on the drawn channel through ``signoff sim`` (commit 261a4a2, outside CI). The test-mode gain error lies between -0.37 and -0.26%, the residue between 0.337 and 0.594 mV and the read history at most 0.091 mV. The settling misses its 2 us at ss with low R and C, 1.62 V, -40 C (2.89 us) and at fs, 1.62 V, -40 C (2.22 us), and is 1.84 to 2.00 us elsewhere. Both misses stand in ``signoff/pending``. The overload and over-range testbenches were not run at the crossings on the drawn channel.

The model takes its parameters from these block testbenches at each corner, with the blocks extracted:

.. list-table::
   :header-rows: 1

At fast the fit of the buffer's offset puts the hand-over at the lower end of its search range (0.50 V) with a step of 0.12 mV, while ``benches/buffer_dc.sp`` itself gives 0.754 V. The model's agreement, model less transistors at every reading (mV), is:

   * - Parameter
     - Block testbench
     - tt
     - slow
     - fast
   * - Cint (pF)
     - ``benches/model_capacitors.sp``
     - 3.5121
     - 3.9709
     - 3.0824
   * - Ctest (fF)
     - ``benches/model_capacitors.sp``
     - 351.2
     - 397.1
     - 308.3
   * - Csum (pF)
     - ``benches/model_core.sp``
     - 1.574
     - 1.633
     - 1.522
   * - reset level (V)
     - ``benches/model_core.sp``
     - 0.4004
     - 0.4003
     - 0.4006
   * - start level (V)
     - ``benches/model_core.sp``
     - 0.4007
     - 0.4005
     - 0.4010
   * - select pedestal (mV)
     - ``benches/model_core.sp``
     - 0.567
     - 0.371
     - 0.815
   * - reset switch turn-off (ns)
     - ``benches/model_core.sp``
     - 0.84
     - 1.18
     - 0.64
   * - select switch turn-off (ns)
     - ``benches/model_core.sp``
     - 1.52
     - 2.16
     - 1.16
   * - droop at 0.4 V (V/s)
     - ``benches/droop.sp``
     - 5.43
     - 4.58
     - 0.85
   * - droop slope (V/s per V)
     - ``benches/droop.sp``
     - -7.88
     - -7.83
     - -6.25
   * - buffer offset (mV)
     - ``benches/buffer_dc.sp``
     - -0.019
     - -0.017
     - -0.137
   * - buffer hand-over (V)
     - ``benches/buffer_dc.sp``
     - 0.74
     - 0.76
     - 0.50
   * - buffer hand-over step (mV)
     - ``benches/buffer_dc.sp``
     - 0.028
     - 0.029
     - 0.123
   * - buffer time constant (ns)
     - ``benches/model_buffer.sp``
     - 344
     - 578
     - 210
   * - trip level (V)
     - ``benches/overrange_dc.sp``
     - 1.500
     - 1.268
     - 1.717
   * - trip delay (ns)
     - ``benches/overrange_dc.sp``
     - 33.3
     - 61.8
     - 27.1
   * - OTA gain at 0.4, 0.8, 1.2 and 1.6 V (dB)
     - ``benches/ota.sp``
     - 66.0, 68.1, 68.1, 66.4
     - 63.9, 64.8, 64.2, 54.8
     - 64.8, 70.3, 70.8, 70.3
   * - hold pedestal at 0.4, 0.8 and 1.2 V (mV)
     - ``benches/model_hold.sp``
     - 0.008, -0.234, -0.131
     - -0.158, -0.239, -0.110
     - -0.025, -0.235, -0.149

The model reads 0.5 to 1.0 mV below the drawn channel in every lane while the rise from dark to 400 nA agrees within about 0.1 mV, and lane 3, which is read while lane 0 is integrated, reads lowest. agreement_mv is 0.885, 0.943 and 1.052 mV at tt, slow and fast. With the planted park fault (patch applied to a copy of commit 4e07303) the model bench at slow gave 863 mV, and the same fault failed the row in the CI run.

Over-range comparator
---------------------

The CI run on a clean clone of commit 02b4e15 (``bash .ci/run`` with an empty HOME, five core leaves extracted, the rest schematic) passed 225 unit tests, the sequencer testbench with 0 failures in 57934 checks and 0 unknown outputs after reset, ``signoff run signoff/channel.toml`` with SIGNOFF PASS (lock 2 of 2, spec 34 of 34, faults 4 of 4) and ``signoff run signoff/core.toml`` with SIGNOFF PASS. It took 20 min 10 s of wall time and 104 CPU-minutes (6130 s user, 113 s system) on 8 cores, with ``make crossings`` paused. The README's results table and the datasheet come from this run, and ``doc/overrange.png`` and the other curves from ``doc/plots.py`` on its folder.

The over-range testbench read, at tt, slow and fast (V): full scale 1.1980, 1.1056 and 1.3097; twice full scale 1.5084, 1.2810 and 1.7264; 4 uA 1.5438, 1.3613 and 1.7538. The slow linearity points above the trip level sit within 1.1 mV of one another (1.2777 to 1.2788 V), with the spread set by the lane read before each.

``make crossings`` on commit 02b4e15 (core extracted, CORES=7, outside CI) ran every block testbench and the over-range testbench at the twelve crossings. The misses, each in ``signoff/pending``: the overload case at fs, 1.62 V, 95 C (5.48 mV), the over-range margin at ss with low R and C at 1.62 V, -40 C (0.004 V) and at sf, 1.62 V, -40 C (0.080 V). The CTIA loop at fs, 1.62 V, 95 C has 59.1 degrees, within the crossing limit of 45. The largest fall lies between -2.21 and +0.32 mV at every crossing run, and the over-range margin between 0.080 and 0.60 V. The ff, 1.62 V, 95 C run of the over-range testbench timed out in this batch because the batch was paused during the CI run, and the same case in the CI run gives a margin of 0.119 V and a largest fall of -0.02 mV. The full figures are in ``build/crossings/figures.txt`` of that run.

Before the change, on the circuits of commit 59e2dba (core extracted, rest schematic), the over-range testbench gave a largest fall of 49.1, 94.7 and 82.6 mV at tt, slow and fast and 71.4 and 123.3 mV at ss and ff with 1.62 V and 95 C, and the margin at ff, 1.62 V, 95 C was -0.104 V.

The sections below record earlier runs, each named by its commit.

Figures by corner
-----------------

The results table of the README holds every row at tt, slow and fast, with its source, from the whole CI run on a clean clone of commit da72e48 (``bash .ci/run`` with an empty HOME, which calls ``make check``). Both ``signoff run`` configurations ended SIGNOFF PASS: channel 30 of 30 spec items and 3 of 3 faults, core DRC, LVS, PEX, spec and its fault. signoff labels the figures "on the schematic" because some blocks of each testbench are not drawn. The figures below are further ones that the same run printed.

.. list-table::
   :header-rows: 1

   * - Figure (testbench)
     - tt
     - slow
     - fast
   * - Cint measured in the linearity run (pF)
     - 3.512
     - 3.971
     - 3.082
   * - Fitted gain against 7 us/Cint (linearity)
     - 1.0041
     - 1.0022
     - 1.0066
   * - Swing edge, where the held output leaves the line by 4 mV (V, linearity)
     - 1.552
     - 1.287
     - 1.630
   * - Supply current over a frame (uA, steps; the limit applies at tt)
     - 152.1
     - 99.6
     - 231.2
   * - Dark level, first reading after reset against the later dark readings (mV, steps)
     - +0.05
     - +0.20
     - +0.01
   * - Clamp loop margin with a lane at 4 uA (degrees, ctia_loop, ``pm_overload_deg``)
     - 56.1
     - 34.9
     - 66.3
   * - Out held by the clamp in that state (V, ctia_loop)
     - 1.532
     - 1.413
     - 1.650

The linearity testbench takes 20 lane currents over five frames from the Cint that it measures in the same run: the dark level, 0.42, 0.45 and 0.48 V, five points from 0.6 to 1.2 V dense toward the top, and nine above 1.2 V up to 0.15 V below VDD. At slow the points read (nominal, held, distance from the line fitted over 0.4 to 1.2 V): 0.40 V, 0.40046 V, +0.52 mV; 0.60 V, 0.60017 V, -0.21 mV; 0.90 V, 0.90033 V, -0.72 mV; 1.20 V, 1.20292 V, +1.20 mV; 1.26 V, 1.26522 V, +3.37 mV; 1.29 V, 1.29618 V, +4.26 mV; 1.32 V, 1.32723 V, +5.24 mV; 1.44 V, 1.44952 V, +7.26 mV; 1.47 V, 1.28884 V, clamped. The swing edge at slow lies between 1.266 and 1.296 V, where the held output bends upward. The first linearity run with the new testbench, on the earlier output clamp (commit d1c27e6 working tree, ``signoff sim``), bent downward only at the clamp, with an edge of 1.380 V and INL of 0.059% FS at slow. The upward bend came with the new clamp and its cause has not been isolated. At tt and fast the edge is the clamp itself.

Hot at low supply
-----------------

The project rows at 1.62 V and 95 C run the slow and fast processes with their own R and C corners. Same run as above, core extracted, rest schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - ss, 1.62 V, 95 C
     - ff, 1.62 V, 95 C
   * - OTA DC gain in the channel with its clamp (dB), at least 60
     - 64.6
     - 63.2
   * - Settling (us), at most 2
     - 1.69
     - 1.66
   * - Residue (mV), at most 1
     - 0.168
     - 0.028
   * - Read history (mV), at most 1
     - 0.148
     - 0.020
   * - Hold droop (mV), stretch, at most 0.5
     - 0.036
     - 0.062
   * - Overload residue (mV), at most 1
     - 0.111
     - 0.567

No cold low-supply row was added, since the OTA gain in the channel is at least 62.5 dB at every process at 1.62 V and -40 C (crossings below).

Integrator core
---------------

``signoff run signoff/core.toml`` ended SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic for each of the four leaves, an LVS match for each, and the lowest OTA gain over 0.4 to 1.2 V in the extracted core with its reset switch and clamp, lane switches and array, with a 10 uA bench bias (testbench core_ota), of 65.9, 64.8 and 65.3 dB at tt, slow and fast (CI run on da72e48). The reset switch cell grew from 58.0 by 17.2 um to 85.9 by 25.4 um with the new clamp, and the out route of the core from 75 to 83 um, which leaves the integrator's wire load on out at 8 fF. The planted fault ``cint_top_plate_open`` (one Cint unit's top-plate contact left out of the layout) fails LVS. In the channel configuration the planted fault ``cint_unit_missing`` (one Cint unit left out of both the schematic and the layout) fails main_typical. ``layout/core.py`` prints the core routes, 264.0 um on sum (52.4 um of metal 2, 211.6 um of metal 4) and 83.4 um on out (41.8 um of metal 2, 41.6 um of metal 3), from which the integrator's wire loads of 26 fF and 8 fF are estimated at 0.1 fF/um.

Crossings
---------

``make crossings`` (``benches/crossings.sh``) runs every block's testbench once at the crossings that the three corners never visit, outside CI, and prints the figures of each run and the rows that it missed. The names stand for ss at -40 C with 1.62 and 1.98 V, ff at 95 C with 1.62 V, ss at 95 C with 1.62 V, sf and fs at 1.8 V and 27 C, ss at 1.62 V and -40 C with low R and C, and ff at 1.98 V and 95 C with high R and C. The droop testbench always runs at 95 C.

After the in-circuit OTA gain, the new output clamp and the quieter buffer, ``make crossings`` on commit 0d05684 (core extracted, rest schematic, CORES=5, while the CI run shared the machine). The names add sf and fs at 1.62 V with 95 C (hot) and -40 C (cold) to the earlier eight. Droop runs at 95 C in every crossing. The overload case at fs, 1.62 V, 95 C misses, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v62
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_hot_1v62
     - sf
     - fs
     - sf_hot_1v62
     - fs_hot_1v62
     - sf_cold_1v62
     - fs_cold_1v62
     - ss_low_rc
     - ff_high_rc
   * - OTA gain in the channel (dB), at least 60
     - 63.3
     - 64.9
     - 63.2
     - 64.6
     - 64.9
     - 66.9
     - 63.6
     - 64.0
     - 62.5
     - 65.3
     - 65.0
     - 65.3
   * - CTIA loop margin (deg), at least 60
     - 71.2
     - 70.1
     - 65.1
     - 71.2
     - 70.4
     - 65.8
     - 70.9
     - 61.7
     - 71.5
     - 65.3
     - 66.3
     - 66.5
   * - Clamp loop margin at 4 uA (deg), no row
     - 34.9
     - 0.6
     - 68.7
     - 66.2
     - 44.3
     - 58.5
     - 68.7
     - 65.4
     - 21.3
     - 54.3
     - 55.0
     - 56.3
   * - Buffer loop margin (deg), at least 60
     - 75.3
     - 76.3
     - 67.8
     - 74.1
     - 72.6
     - 73.2
     - 71.2
     - 71.9
     - 72.6
     - 73.1
     - 69.8
     - 75.7
   * - Buffer hand-over (V), 0.6 to 0.8
     - 0.764
     - 0.770
     - 0.748
     - 0.741
     - 0.717
     - 0.787
     - 0.705
     - 0.780
     - 0.725
     - 0.793
     - 0.791
     - 0.710
   * - Bias start-up (us), at most 10
     - 0.13
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.08
     - 0.13
     - 0.10
     - 0.00
   * - Settling (us), at most 2
     - 1.62
     - 1.56
     - 1.66
     - 1.69
     - 1.64
     - 1.67
     - 1.67
     - 1.69
     - 1.62
     - 1.67
     - 1.63
     - 1.71
   * - Residue (mV), at most 1
     - 0.056
     - 0.123
     - 0.028
     - 0.168
     - 0.048
     - 0.116
     - 0.065
     - 0.098
     - 0.048
     - 0.126
     - 0.104
     - 0.166
   * - Read history (mV), at most 1
     - 0.851
     - 0.218
     - 0.020
     - 0.147
     - 0.054
     - 0.066
     - 0.046
     - 0.124
     - 0.146
     - 0.147
     - 0.016
     - 0.173
   * - Overload residue (mV), at most 1
     - 0.661
     - 0.668
     - 0.567
     - 0.111
     - 0.143
     - 0.065
     - 0.219
     - 2.309
     - 0.261
     - 0.164
     - 0.198
     - 0.077
   * - Test-mode gain error (%), within 1
     - -0.35
     - -0.35
     - 0.20
     - -0.12
     - -0.13
     - -0.07
     - -0.10
     - 0.27
     - -0.27
     - -0.26
     - -0.31
     - 0.13
   * - Droop at 95 C (mV), stretch
     - 0.036
     - 0.039
     - 0.062
     - 0.036
     - 0.049
     - 0.036
     - 0.056
     - 0.059
     - 0.061
     - 0.062
     - 0.068
     - 0.032

On commit 1a9cf0b, before these changes and outside CI, the four new crossings passed every project row with the bare OTA (OTA gain 63.1 to 66.5 dB, settling 1.62 to 1.72 us, residue at most 0.063 mV, read history at most 0.22 mV, overload residue at most 0.41 mV at fs, 1.62 V, 95 C, CTIA margin at least 61.6 degrees), while the OTA gain with the clamp attached was 45.1 to 46.1 dB at 95 C and 49.7 and 47.8 dB at sf and fs at -40 C.

The switch timing (``benches/switch_timing.sp``, schematic, ``signoff sim`` on commit 0d05684 at the three corners and the crossings) puts the sample switch off 0.97 to 1.74 ns after sh falls and the reset switch gates at half the supply 6.5 to 12.4 ns after ret rises on the same edge. The smallest gap is 5.4 ns at ss, 1.98 V, -40 C, and 5.8 ns at fast.


Before the changes for the crossings, schematic throughout, with the CTIA loop testbench that loaded the OTA with a bare 2 pF capacitor:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v62
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_hot_1v62
     - sf
     - fs
     - ss_low_rc
     - ff_high_rc
   * - OTA gain (dB)
     - 64.9
     - 67.3
     - 42.4
     - 51.2
     - 66.2
     - 66.8
     - 64.6
     - 64.2
   * - CTIA phase margin (deg)
     - 74.5
     - 73.7
     - 67.1
     - 72.1
     - 72.4
     - 70.8
     - 71.3
     - 69.7
   * - buffer phase margin (deg)
     - 78.6
     - 79.9
     - 73.5
     - 80.2
     - 76.7
     - 77.8
     - 73.9
     - 81.5
   * - buffer hand-over (V)
     - 0.766
     - 0.772
     - 0.738
     - 0.738
     - 0.711
     - 0.784
     - 0.792
     - 0.702
   * - start-up (us)
     - 0.130
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.105
     - 0
   * - droop over 32 us at 95 C (mV)
     - 0.098
     - 0.080
     - 0.563
     - 0.098
     - 0.095
     - 0.105
     - 0.114
     - 0.080
   * - residue (mV)
     - 0.246
     - 0.047
     - 0.682
     - 0.014
     - 0.0034
     - 0.079
     - 0.020
     - 0.0012
   * - settle (us)
     - 1.45
     - 1.35
     - 6.14
     - 1.45
     - 1.33
     - 1.31
     - 1.25
     - 1.31
   * - read history (mV)
     - 0.039
     - 0.0023
     - 1.06
     - 0.0038
     - 0.0012
     - 0.0005
     - 0.0003
     - 0.0020
   * - test-mode gain error (%)
     - -0.245
     - -0.267
     - 0.086
     - -0.068
     - -0.164
     - -0.121
     - -0.267
     - 0.092
   * - overload residue (mV)
     - 42.4
     - 42.6
     - 640
     - 14.6
     - 1.73
     - 291
     - 1.28
     - 569

After the changes, with the four core leaves extracted and the CTIA loop testbench carrying the sample-and-holds, bus and buffer:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v62
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_hot_1v62
     - sf
     - fs
     - ss_low_rc
     - ff_high_rc
   * - OTA gain (dB)
     - 63.9
     - 64.9
     - 64.9
     - 65.1
     - 64.9
     - 66.9
     - 65.3
     - 65.4
   * - CTIA phase margin (deg)
     - 62.0
     - 74.3
     - 70.9
     - 78.6
     - 75.1
     - 71.4
     - 44.4
     - 71.0
   * - buffer phase margin (deg)
     - 77.6
     - 78.9
     - 75.0
     - 79.4
     - 76.8
     - 77.9
     - 75.3
     - 80.8
   * - buffer hand-over (V)
     - 0.769
     - 0.775
     - 0.747
     - 0.744
     - 0.716
     - 0.791
     - 0.796
     - 0.709
   * - start-up (us)
     - 0.130
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.105
     - 0
   * - droop over 32 us at 95 C (mV)
     - 0.066
     - 0.050
     - 0.097
     - 0.066
     - 0.064
     - 0.065
     - 0.079
     - 0.048
   * - residue (mV)
     - 0.266
     - 0.024
     - 0.0055
     - 0.0077
     - 0.011
     - 0.023
     - 0.026
     - 0.0077
   * - settle (us)
     - 1.45
     - 1.37
     - 1.55
     - 1.49
     - 1.33
     - 1.54
     - 1.25
     - 1.50
   * - read history (mV)
     - 0.189
     - 0.064
     - 0.016
     - 0.032
     - 0.082
     - 0.0066
     - 0.0013
     - 0.031
   * - test-mode gain error (%)
     - -0.194
     - -0.205
     - 0.044
     - -0.048
     - -0.076
     - -0.060
     - -0.224
     - 0.022
   * - overload residue (mV)
     - 1.04
     - 1.49
     - 0.378
     - 0.086
     - 0.127
     - 0.030
     - 0.126
     - 0.881

With the sample switch at 1.25/0.35 NMOS and 11/0.75 PMOS, and the CTIA loop testbench taking the sample state at 0.5, 0.8, 0.85, 0.9, 0.95 and 1.2 V (``make crossings`` with ``CORES=5``, 21 minutes of wall time and 84 minutes of CPU time, same netlists otherwise):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_1v62
     - ss_cold_1v98
     - ff_hot_1v62
     - ss_hot_1v62
     - sf
     - fs
     - ss_low_rc
     - ff_high_rc
   * - OTA gain (dB)
     - 63.9
     - 64.9
     - 64.9
     - 65.1
     - 64.9
     - 66.9
     - 65.3
     - 65.4
   * - CTIA phase margin (deg)
     - 71.1
     - 70.0
     - 65.0
     - 71.1
     - 70.4
     - 65.7
     - 65.7
     - 66.4
   * - buffer phase margin (deg)
     - 77.6
     - 78.9
     - 75.0
     - 79.4
     - 76.8
     - 77.9
     - 75.3
     - 80.8
   * - buffer hand-over (V)
     - 0.769
     - 0.775
     - 0.747
     - 0.744
     - 0.716
     - 0.791
     - 0.796
     - 0.709
   * - start-up (us)
     - 0.13
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0.10
     - 0
   * - droop over 32 us at 95 C (mV)
     - 0.037
     - 0.035
     - 0.079
     - 0.037
     - 0.057
     - 0.053
     - 0.075
     - 0.026
   * - residue (mV)
     - 0.21
     - 0.0054
     - 0.0085
     - 0.0038
     - 0.011
     - 0.026
     - 0.031
     - 0.0098
   * - settle (us)
     - 1.62
     - 1.55
     - 1.68
     - 1.70
     - 1.63
     - 1.69
     - 1.64
     - 1.72
   * - read history (mV)
     - 0.083
     - 0.080
     - 0.017
     - 0.020
     - 0.051
     - 0.00028
     - 0.0023
     - 0.022
   * - test-mode gain error (%)
     - -0.191
     - -0.212
     - 0.250
     - 0.0494
     - 0.0934
     - 0.0724
     - -0.210
     - 0.170
   * - overload residue (mV)
     - 0.986
     - 1.38
     - 0.116
     - 0.0652
     - 0.0584
     - 0.0280
     - 0.123
     - 0.979

One case still misses there and stands on the pending list. The overload residue is 1.38 mV at ss, 1.98 V, -40 C, by the mechanism described for the overload row, which is met at slow with 0.986 mV. The same run took the overload testbench at fs, 1.62 V and 95 C through the hot low-supply rows, where it gave 0.409 mV. With a 5/0.5 sample PMOS that case gave 1.17 mV, because the lane read while the next lane is clamped gained charge through its sample switch, as recorded in the design-failure note on sample PMOS leakage beside a clamped lane. Before the wider sample switch the sample-state margin of the CTIA loop was 44.4 degrees at ss, 1.62 V, -40 C with low R and C, because the 2 pF hold sat behind about 30 kOhm of switch and the loop crossed over near 19 MHz among the OTA's fold and mirror poles. In scratch copies, 300 fF more on OUT_INT raised it to 53.8 degrees but took read_history at slow from 0.19 to 0.75 mV, 800 fF from the summing node to VSS gave 67.9 degrees with read_history 0.69 mV and INL 0.085% at slow, and a 15 kOhm, 0.5 pF snubber on OUT_INT gave 65.6 degrees with read_history 2.09 mV at slow. The wider switch gave 67.7 degrees there with a 5/0.5 PMOS and gives 65.7 degrees with the 11/0.75 PMOS, limited by the sample state at 0.85 V. A scan of the sample state at 0.75 V and from 0.8 to 0.9 V in 10 mV steps at that crossing, in a scratch copy of the loop testbench, found no lower margin than at 0.85 V.

Runs made outside CI for the review of the changed plan, on the same netlists: ``linearity`` at ff, 1.62 V, 95 C with low R and C gave INL 0.014% FS and a linear swing of 0.93 V, with the top point at 1.344 V, so the output clamp stays above the range there. ``droop`` at fs, 1.62 V, 95 C gave 0.137 mV over 32 us, and 0.108 mV with the wider sample switch (``signoff sim`` of droop at fs with 1.62 V and 95 C in a scratch copy).

Noise
-----

The noise testbench takes each term where it is frozen, from 1 Hz to 10 GHz, at held levels of 0.4, 0.8 and 1.2 V, with kT from the run's temperature and Cint and Cin measured in the run: the OTA, switch and reference noise frozen on the hold in cycle 15, the buffer's own noise at OUT in the read with its input on a quiet 2 pF hold, the integrator noise frozen on the summing node when reset opens, and the kT/C of the reset and of the photodiode. The worst level is the figure. CI run on da72e48 at tt, core extracted, rest schematic (Cint 3.512 pF, Cin 1.629 pF):

.. list-table::
   :header-rows: 1

   * - Term (uV rms)
     - 0.4 V
     - 0.8 V
     - 1.2 V
   * - frozen on the hold in the sample state
     - 100.2
     - 95.9
     - 98.1
   * - buffer in the read state, at OUT
     - 122.0
     - 117.7
     - 118.6
   * - reset state, frozen on the summing node
     - 53.1
     - 53.1
     - 53.1
   * - kT/C of the reset, of the photodiode
     - 41.6, 18.3
     - 41.6, 18.3
     - 41.6, 18.3
   * - total
     - 172.7
     - 167.2
     - 169.1

Before the buffer change, the same testbench on the circuits of commit 1a9cf0b (``signoff sim`` at tt, outside CI) gave 177.7, 182.1 and 186.9 uV (hold 100.9, 102.3, 105.9 and buffer 128.4, 133.3, 137.0 uV), where the earlier testbench had reported 143 uV. The model bench gives 139.6 uV at slow and 208.6 uV at fast from the same testbench, which the row does not judge. The largest device contributors at OUT in the read state, from a .noise summary per device at tt (schematic buffer, outside CI), are in the design-failure note on the buffer's read noise on a floating hold: before, the output NMOS (55.1 uV), the nulling resistor (42.6), the NMOS input pair (41.5, 40.8), the NMOS tail mirror (37.3, 33.9) and the switch reference diode (35.5) at 1.2 V, and after, the output NMOS (54.3), the NMOS input pair (38.7, 38.3), the nulling resistor (37.7) and the fold sinks (28.3, 26.6). In the sample state the hold term is mostly the OTA (87 uV), and the buffer adds 26 uV.

The aim of 150 uV is not met and stands in ``signoff/pending``.

Model, logic and flow
---------------------

The model bench (``python3 model/bench.py``, a command bench of ``signoff/channel.toml``) fits the real-number model at each corner from its block runs, then compares the model with the transistor channel (core extracted, other blocks schematic) on the stimulus of the steps testbench. The figures below come from the same ``signoff run``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - Worst held-output difference, model against transistors (mV), at most 3
     - 1.04
     - 0.52
     - 1.05
   * - Dynamic range on the model (dB), stretch, at least 74
     - 76.1
     - 77.0
     - 76.7
   * - Linear swing on the model, 0 to 800 nA in 8 nA steps (V)
     - 1.099
     - 0.991
     - 1.428
   * - Held-output noise, estimate from .noise plus kT/C (uV rms)
     - 172.7
     - 139.6
     - 208.6
   * - Cint at 100 kHz (pF)
     - 3.512
     - 3.971
     - 3.082
   * - Extra integration window fitted at 400 nA (ns)
     - -3.5
     - 0.6
     - -4.6

Under the planted fault ``park_unconnected`` the same run's fault check gave an agreement of 209.10 mV at tt and 161.49 mV at its lowest corner, against 3 mV. The mechanism was seen in a ``signoff sim`` of the model bench at tt on an earlier commit (205.4 mV): lanes 2 and 3 read 204 and 205 mV high on the transistors, since lane 0's 100 nA reached the summing node while they were integrated. The planted faults ``cint_unit_missing`` (main_typical 11.18%) and ``test_step_in_reset`` (188 failures) were caught in the same run.

The sequencer's testbench around the nominal model (``python3 tb/logic.py``) made 51456 checks with no failure, 3416 of them on held values over 349 readings (52 dark, 45 at full scale, 189 test-mode and 190 normal slots). The reset testbench found no unknown output in 17240 samples. Under the planted fault ``test_step_in_reset`` the testbench reported 188 failures in the same run's fault check. That they all come from the tstep check in cycle 1 was read from an earlier ``python3 tb/logic.py`` run on a patched copy, not from the CI log.

The stock OpenROAD flow (``flow/run.sh``) placed 131 standard cells (35 flip-flops) with 52 taps in a 70.1 um square die. The routed block, timed with its extracted parasitics and a 5% derate, has a worst setup slack of 3.77 ns at slow and 4.62 ns at fast and a worst hold slack of 0.38 ns at slow and 0.12 ns at fast, with no routing DRC violation and no unrouted net. The worst setup path is the 5 ns bound from test_mode to its first flip-flop, and the worst hold check is the removal check of the synchronised reset. An earlier run of the flow alone took about 100 seconds of wall time on two cores.

Long records on the model
~~~~~~~~~~~~~~~~~~~~~~~~~

``make records`` runs the model bench at each corner for its parameters and then ``model/records.py``: a linearity sweep of 161 currents from dark to 800 nA in 5 nA steps on each lane in turn, and 300 frames of fixed-seed random currents from 0 to 400 nA on every lane, each reading checked for its lane tag and held against the straight line of the sweep. These are model figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - INL over 0.4 to 1.2 V, every lane (% FS)
     - 0.0013
     - 0.0014
     - 0.0047
   * - Linear swing from the dark level (V)
     - 1.200
     - 1.085
     - 1.330
   * - Random record: readings, wrong tags
     - 1204, 0
     - 1204, 0
     - 1204, 0
   * - Random record: worst distance from the line (mV)
     - 0.011
     - 0.010
     - 0.042

The linearity sweep gave the same figures on all four lanes. No reading failed its tag check, and ``model/records.py`` exited 0 at each corner. The figures come from ``make records`` with the 11/0.75 sample PMOS, which took 26 minutes of wall time on one core. The model's linearity is that of its fitted OTA gain table and its straight-line hold pedestal, so these records show the sequencing and the model's range rather than a transistor INL, which the linearity testbench measures (0.085% FS at tt, against 0.0013% here). These records were not made again after the output clamp and the buffer changed, so they describe the circuits of commit 1a9cf0b.

CPU time
--------

The whole CI run on a clean clone of commit da72e48 (``bash .ci/run`` with an empty HOME: package checks, unit tests, the sequencer testbenches, the core layout, then ``signoff run`` on both configurations) took 12 minutes 4 seconds of wall time and 45.6 minutes of CPU time (2669 s user, 66 s system) on the 8-core build machine, one ngspice thread a run, while ``make crossings`` ran beside it on five cores. Within it, the spec part of ``signoff run signoff/channel.toml`` (three corners, the two hot low-supply crossings, 16 mismatch samples of testmode and of buffer_dc, the model bench at each corner, the logic testbenches and the sequencer flow) took 490 s and its three planted faults 195 s. The linearity testbench now runs five frames (about 65 CPU s a corner against 35 s before).

That run compared no lock, because no copy of the shared lock lay beside the clone. A second whole CI run on a clean clone of commit 286d617 (the integrator's out wire load at 8 fF instead of 9 fF, and documents), with the shared folder beside it, ended SIGNOFF PASS on both configurations with the lock compared, in 8 minutes 46 seconds of wall time and 42.9 minutes of CPU time (2518 s user, 56 s system) on an otherwise idle machine. Its figures agree with the first run's within the last digit shown in the README (for example INL at slow 0.149 against 0.150% FS, noise 172.7 uV, read history at slow 0.851 mV).
