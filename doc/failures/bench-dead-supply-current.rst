Lane current drawn from an unpowered pin
========================================

Cause
-----

The first linearity testbench started three lanes at their photocurrents at time zero, when the supply is still off and every lane switch is open. The current had no path, and ngspice found no operating point at the ss corner.

Fix
---

Every photocurrent starts at zero and steps to its first value at 2 us, after the supply ramp, and the channel transients start from the zero state of a dead supply (uic).

Run
---

Testbench linearity at slow, schematic.
