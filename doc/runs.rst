Run record
==========

The four leaves of the integrator core (ota, cap_array, reset_switch and lane_switch) are simulated from their extracted layout, capacitance only, and every other block (bias, buffer, sample-and-hold and test injector) from its schematic. Every figure below comes from ngspice with the kit's combined models through ``signoff``, and says so where a figure comes from the schematic alone or from the real-number model.

Figures by corner
-----------------

The figures below come from the whole CI run on a clean clone (``bash .ci/run``, which calls ``make check``) with the sources as committed, whose ``signoff run signoff/channel.toml`` ended SIGNOFF PASS. signoff labels them "on the schematic" because some blocks of each testbench are not drawn. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - Integration nonlinearity, 0.4 to 1.2 V (% FS), at most 0.5
     - 0.085
     - 0.058
     - 0.074
   * - Linear held-output swing (V), at least 0.8 at slow
     - -
     - 0.884
     - -
   * - OTA DC gain over 0.4 to 1.2 V (dB), at least 60
     - 66.0
     - 63.9
     - 64.8
   * - Residue after a full-scale lane (mV), at most 1
     - 0.0053
     - 0.209
     - 0.012
   * - Settling on 2 pF to 0.5 mV (us), at most 2
     - 1.67
     - 1.62
     - 1.67
   * - Held-output noise, estimate from .noise and kT/C (uV rms), at most 200 at tt
     - 143
     - -
     - -
   * - Test-mode gain error (%), within 1
     - 0.063
     - -0.191
     - 0.215
   * - Supply current (uA), at most 200 at tt
     - 150
     - -
     - -
   * - Hold droop over 32 us at 95 C (mV), stretch, at most 0.5
     - 0.054
     - 0.037
     - 0.055
   * - Gain error of four rising steps (%), within 3 at tt, 20 at every corner
     - -0.283
     - -11.9
     - 14.4
   * - CTIA loop phase margin (deg), at least 60
     - 68.1
     - 71.1
     - 63.4
   * - Buffer loop phase margin (deg), at least 60
     - 77.3
     - 77.6
     - 76.2
   * - Bias start-up (us), at most 10
     - 0
     - 0.130
     - 0
   * - Buffer hand-over (V), 0.6 to 0.8
     - 0.753
     - 0.769
     - 0.753
   * - Full-scale lane read after a full-scale lane rather than a dark one (mV), at most 1
     - 0.016
     - 0.083
     - 0.0069
   * - Dark lanes beside a lane at ten times full scale (mV), at most 1
     - 0.022
     - 0.986
     - 0.033
   * - Model against transistors, five currents (mV), at most 3
     - 0.91
     - 0.50
     - 0.91
   * - Dynamic range on the model (dB), stretch, at least 74
     - 78.5
     - 79.0
     - 78.0

The gain error of four rising steps at typical is -0.28%, against -0.36% with the 5/0.5 sample PMOS. The test-mode gain error over 16 fixed-seed mismatch samples at typical lies between -0.106% and 0.176%, and the mismatch sigma of the buffer's hand-over step is 0.72 mV (at most 1). The overload row at slow is met by 1%.

Hot at low supply
-----------------

The project rows at 1.62 V and 95 C run the slow and fast processes with their own R and C corners. Same run as above.

.. list-table::
   :header-rows: 1

   * - Row
     - ss, 1.62 V, 95 C
     - ff, 1.62 V, 95 C
   * - OTA DC gain (dB), at least 60
     - 65.1
     - 64.9
   * - Settling (us), at most 2
     - 1.70
     - 1.68
   * - Residue (mV), at most 1
     - 0.0038
     - 0.0085
   * - Read history (mV), at most 1
     - 0.020
     - 0.017
   * - Hold droop (mV), stretch, at most 0.5
     - 0.037
     - 0.079
   * - Overload residue (mV), at most 1
     - 0.065
     - 0.116

Integrator core
---------------

``signoff run signoff/core.toml`` ended SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and in Magic for each of the four leaves, an LVS match for each, and the lowest OTA gain over 0.4 to 1.2 V on the extracted OTA with a 10 uA bench bias (testbench core_ota) of 65.9, 65.1 and 65.4 dB at tt, slow and fast. The planted fault ``cint_top_plate_open`` (one Cint unit's top-plate contact left out of the layout) fails LVS. In the channel configuration the planted fault ``cint_unit_missing`` (one Cint unit left out of both the schematic and the layout) fails main_typical. ``layout/core.py`` prints the core routes, 264.0 um on sum (52.4 um of metal 2, 211.6 um of metal 4) and 75.2 um on out (41.8 um of metal 2, 33.4 um of metal 3), from which the integrator's wire loads of 26 fF and 8 fF are estimated at 0.1 fF/um.

Crossings
---------

``make crossings`` (``benches/crossings.sh``) runs every block's testbench once at the crossings that the three corners never visit, outside CI, and prints the figures of each run and the rows that it missed. The names stand for ss at -40 C with 1.62 and 1.98 V, ff at 95 C with 1.62 V, ss at 95 C with 1.62 V, sf and fs at 1.8 V and 27 C, ss at 1.62 V and -40 C with low R and C, and ff at 1.98 V and 95 C with high R and C. The droop testbench always runs at 95 C.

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

The estimate at typical from the same run is 143.2 uV rms (at most 200): 44.7 uV of OTA noise frozen when reset opens, 128.4 uV at OUT in the sample state (OTA, switches, references, the hold's own kT/C and the buffer), 40.8 uV of kT/C of the reset and 18.4 uV of photodiode charge taken at deselect. It was 178.3 uV before the buffer's bias line was filtered and the OTA reworked. The largest device contributors at OUT in the sample state, from an earlier .noise run with a summary per device at typical on the schematic, with the 5/0.5 sample PMOS and before and after the buffer and OTA changes, are:

.. list-table::
   :header-rows: 1

   * - Device
     - Before (uV rms)
     - After (uV rms)
   * - buffer output NMOS (xno)
     - 55.6
     - 54.6
   * - buffer summing mirror (xnb2, xnb1)
     - 55.2, 50.7
     - 45.1, 42.7
   * - buffer nulling resistor (xrz)
     - 50.2
     - 42.7
   * - bias diode (xmn1 in bias)
     - 34.8
     - 7.0
   * - buffer top current sources (xpt2, xpt1)
     - 33.0, 30.3
     - 26.7, 25.3
   * - each OTA fold sink (16 before, 10 after)
     - 18.0
     - 16.3

In the reset state of that run the largest contributors at OUT_INT are the sample switch NMOS (53.9 uV), the lane switch NMOS (45.2 uV), the OTA's output NMOS cascode (42.7 uV) and the test injector (39.6 uV).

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
     - 0.91
     - 0.50
     - 0.91
   * - Dynamic range on the model (dB), stretch, at least 74
     - 78.5
     - 79.0
     - 78.0
   * - Linear swing on the model, 0 to 800 nA in 8 nA steps (V)
     - 1.200
     - 1.085
     - 1.331
   * - Held-output noise, estimate from .noise plus kT/C (uV rms)
     - 143.2
     - 122.2
     - 167.3
   * - Cint at 100 kHz (pF)
     - 3.512
     - 3.971
     - 3.082
   * - Extra integration window fitted at 400 nA (ns)
     - -1.5
     - 2.6
     - -2.4

Under the planted fault ``park_unconnected`` the same run's fault check gave an agreement of 207.97 mV at tt and 161.08 mV at its lowest corner, against 3 mV. In an earlier scratch run at tt (``signoff sim``, 205.4 mV) lanes 2 and 3 read 204 and 205 mV high on the transistors, since lane 0's 100 nA reached the summing node while they were integrated.

The sequencer's testbench around the nominal model (``python3 tb/logic.py``) made 51456 checks with no failure, 3416 of them on held values over 349 readings (52 dark, 45 at full scale, 189 test-mode and 190 normal slots). The reset testbench found no unknown output in 17240 samples. Under the planted fault ``test_step_in_reset`` the testbench reported 188 failures in the same run's fault check, all from the tstep check in cycle 1 (an earlier scratch run).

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

The linearity sweep gave the same figures on all four lanes. No reading failed its tag check, and ``model/records.py`` exited 0 at each corner. The figures come from ``make records`` with the 11/0.75 sample PMOS, which took 26 minutes of wall time on one core. The model's linearity is that of its fitted OTA gain table and its straight-line hold pedestal, so these records show the sequencing and the model's range rather than a transistor INL, which the linearity testbench measures (0.085% FS at tt, against 0.0013% here).

CPU time
--------

The whole CI run on a clean clone (``bash .ci/run`` with an empty HOME: package checks, unit tests, the sequencer testbenches, the core layout, then ``signoff run`` on both configurations) took 21 minutes 16 seconds of wall time and 117 minutes of CPU time (6899 s user, 104 s system) on the 8-core build machine, one ngspice thread a run. Within it, the spec part of ``signoff run signoff/channel.toml`` (three corners, the two hot low-supply crossings, 16 mismatch samples of testmode and of buffer_dc, the model bench at each corner, the logic testbenches and the sequencer flow) took 816 s and its three planted faults 378 s. ``signoff run signoff/core.toml`` took about 20 seconds. A second CI run on a clean clone, after the model bench and the records were made to share their stimulus schedule, gave the same values.csv in 18 minutes 40 seconds of wall time and 105 minutes of CPU time. ``make crossings`` with ``CORES=5`` took 20 minutes 57 seconds of wall time and 84 minutes of CPU time.

``signoff run signoff/channel.toml --release`` in the working tree beside the locked limits, on the same sources, ended SIGNOFF PASS with the lock compared (2 of 2 items), 30 of 30 spec items and 3 of 3 planted faults, in 21 minutes 16 seconds of wall time.
