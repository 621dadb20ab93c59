Dark lane read after a stopped lane at slow
===========================================

Cause
-----

With the read at cycle 13, the dark lane read after a lane stopped at the over-range level came out 1.04 mV low at slow (overload testbench, lane 1 after lane 0 at 4 uA, held at 1.433 V). When lane 1's read switch joins the bus, the bus steps down by about 1 V. The buffer's large input devices draw a kick from the bus that lifted the integrator output by 0.24 V, and at slow the OTA had not recovered when the sample was taken 1.5 us later (0.5 mV short), while the buffer, still slewing at about 1 V/us, moved the floating hold by another 0.6 mV after the sample. The error grows with the stopped level by about 1 mV per volt of step. With the earlier clamp, which let the lane fall to 1.19 V, it was 0.66 mV.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Read start, sample switch
     - Dark lane after the stopped lane at slow (mV)
     - Settling (us)
   * - cycle 13, as before
     - -1.04
     - 1.62 to 1.69
   * - cycle 12
     - -0.01
     - 2.13 to 2.20, missed
   * - cycle 12, half-size dummies
     - 0.00
     - 1.71 to 1.81, and 2.06 at ff, 1.62 V, 95 C, missed
   * - middle of cycle 12
     - -0.58
     - 1.88 to 1.95
   * - middle of cycle 12, half-size dummies
     - -0.55
     - 1.46 to 1.56, and 1.81 at ff, 1.62 V, 95 C

Settling counts from the start of the read, and the sample step at full scale (3.8 mV at tt) fell 2 us after a read started at cycle 12. The dummies take back most of the sample switch's channel charge, and the read now starts on the falling clock edge in the middle of cycle 12, 1.75 us before the sample. valid covers cycles 3 to 11. The worst overload case at slow is then the stopped lane's own next reading after its hold has come back from the over-range level in the 500 ns reset, 0.68 mV high.

Run
---

``overload`` and ``readout`` at tt, slow and fast and at ss and ff at 1.62 V, 95 C for each row of the table, with the integrator output, bus and holds saved at slow. Schematic throughout.
