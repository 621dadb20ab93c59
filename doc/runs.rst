Run record
==========

Every figure here comes from the schematic, simulated with the kit's combined models through ``signoff``. No block is drawn yet, so no figure comes from an extracted layout, and no real-number model exists yet.

Figures by corner
-----------------

FIGURES_TABLE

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

A channel transient costs about 0.3 CPU seconds per microsecond, so a 32 us frame takes about 11 CPU seconds against the one CPU minute that the plan estimated. The 16 mismatch samples of testmode took 457 CPU seconds in all, and those of buffer_dc 275.

A whole ``signoff run signoff/channel.toml`` (three corners, 16 mismatch samples of testmode and of buffer_dc, and one planted fault) took RUN_WALL of wall time and RUN_CPU of CPU time on this machine, against the 15 to 20 minutes on 8 cores that the plan estimated.
