Buffer idle NMOS pair left floating
===================================

Cause
-----

Below the hand-over the current switch steers the whole tail to the PMOS pair, and the NMOS pair's common source then had no path but the subthreshold current of the pair itself. That node settled over several microseconds, and the gate capacitance of the 40/8 um input devices coupled its movement into the floating hold and bus. The first dark reading after reset came out 14 mV high, and the later dark readings of the same frame 1 to 2 mV high.

Fix
---

Two 0.42/8 um NMOS in series, gated from the buffer's own cascode bias, bleed about 0.5 uA from that node at all times. A single 0.42/20 um device was tried first, and the transient of the whole channel found no starting point with it at the ss corner from a dead supply.

Run
---

Testbench steps at tt, schematic, before and after the fix (gain_error_pct -7.4% and -1.05%), and linearity and readout at slow after the series device.
