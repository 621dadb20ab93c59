Read joined half a cycle before the sample
==========================================

Cause
-----

The read bus joined the hold at cycle 15, 0.5 us before the sample. After a large change of level the buffer had not finished rebalancing its input pairs when the hold opened, and the gate charge of its input devices then moved the floating hold. With the bleed of the idle NMOS pair in place, the first reading after reset, which followed a bus left at 0.79 V by power-up, still came out 2.0 mV above the later dark readings.

Fix
---

The read starts at cycle 13, while the integrator output is still rising, so the buffer follows the last 1 us of the ramp and the 0.5 us flat cycle before the sample. valid now covers cycles 3 to 12 of the next slot.

Run
---

Testbench steps at tt, schematic (gain_error_pct -1.05% before, -0.04% after), and readout at tt, slow and fast.
