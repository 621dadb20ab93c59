Run record
==========

Every figure here comes from the schematic, simulated with the kit's combined models through ``signoff``. No block is drawn yet, so no figure comes from an extracted layout, and no real-number model exists yet.

Figures by corner
-----------------

The figures below come from one whole ``signoff run signoff/channel.toml`` on this machine, with the sources as committed.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - slow
     - fast
   * - Integration nonlinearity, 0.4 to 1.2 V (% FS), at most 0.5
     - 0.002
     - 0.062
     - 0.004
   * - Linear held-output swing (V), at least 0.8 at slow
     - -
     - 0.884
     - -
   * - OTA DC gain over 0.4 to 1.2 V (dB), at least 60
     - 66.6
     - 64.9
     - 63.2
   * - Residue after a full-scale lane (mV), at most 1
     - 0.029
     - 0.246
     - 0.001
   * - Settling on 2 pF to 0.5 mV (us), at most 2
     - 1.31
     - 1.45
     - 1.23
   * - Held-output noise, estimate from .noise and kT/C (uV rms), at most 200 at tt
     - 178
     - -
     - -
   * - Test-mode gain error (%), within 1
     - -0.14
     - -0.25
     - 0.12
   * - Test-mode gain error, 16 mismatch samples (%), within 1
     - -0.23 to 0.18
     - -
     - -
   * - Read-bus capacitance, every hold off (fF), printed beside the test gain
     - 774
     - 850
     - 831
   * - Supply current (uA), at most 200 at tt
     - 139
     - -
     - -
   * - Hold droop over 32 us at 95 C (mV), stretch, at most 0.5
     - 0.095
     - 0.098
     - 0.092
   * - Gain error of four rising steps (%), within 3 at tt, 20 at every corner
     - -0.03
     - -11.6
     - 14.0
   * - CTIA loop phase margin (deg), at least 60
     - 72.2
     - 74.5
     - 66.0
   * - Buffer loop phase margin (deg), at least 60
     - 77.3
     - 78.6
     - 74.7
   * - Bias start-up (us), at most 10
     - 0
     - 0.13
     - 0
   * - Buffer hand-over (V), 0.6 to 0.8
     - 0.747
     - 0.767
     - 0.744
   * - Buffer hand-over step, mismatch sigma (mV), at most 1
     - 0.37
     - -
     - -
   * - Full-scale lane read after a full-scale lane rather than a dark one (mV), at most 1
     - 0.001
     - 0.039
     - 0.00002
   * - Dark lanes beside a lane at ten times full scale (mV), at most 1
     - 6.5
     - 42
     - 734

CPU time
--------

The time of one run of each testbench at typical was measured with ``/usr/bin/time`` around ``signoff sim signoff/channel.toml BENCH --corner tt --samples 0`` on the 8-core build machine, one ngspice thread a run. User time includes ngspice and the measurement script.

.. list-table::
   :header-rows: 1

   * - Testbench
     - What it simulates
     - CPU time (s)
   * - ota
     - OTA, DC sweep of the output
     - 1.7
   * - ctia_loop
     - three CTIA loops, AC
     - 3.6
   * - buffer_loop
     - buffer loop, AC
     - 2.0
   * - buffer_dc
     - buffer, DC sweep with current senses
     - 16
   * - buscap
     - read bus, AC
     - 1.7
   * - startup
     - bias, 1 us and 1 ms supply ramps
     - 9.4
   * - droop
     - sample-and-hold and buffer, 32 us
     - 6.2
   * - noise
     - channel without sequencer, two .noise runs
     - 2.4
   * - steps
     - channel, 84 us (two frames)
     - 33
   * - testmode
     - channel, 84 us (two frames)
     - 25
   * - overload
     - channel, 92 us
     - 29
   * - linearity
     - channel, 116 us (three frames)
     - 35
   * - readout
     - channel, 124 us (three frames and a slot)
     - 39

A channel transient costs 0.3 to 0.4 CPU seconds per simulated microsecond, so a 32 us frame takes 10 to 13 CPU seconds against the one CPU minute that the plan estimated. The 16 mismatch samples of testmode took 457 CPU seconds in all, and those of buffer_dc 275.

A whole ``signoff run signoff/channel.toml`` (three corners, 16 mismatch samples of testmode and of buffer_dc, and one planted fault) took 3 minutes 19 seconds of wall time and 21 minutes of CPU time on this machine, against the 15 to 20 minutes on 8 cores that the plan estimated.
