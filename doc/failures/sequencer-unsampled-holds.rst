Holds left at their power-up voltage
====================================

Cause
-----

Reset held every sh line low, so a hold that had not yet been sampled kept whatever voltage power-up left on it, in the linearity run a little below VSS. Its off low-Vt read switch then leaked a few nanoamperes out of the bus while other lanes were read, and the first two readings after reset came out 6.9 mV and 2.1 mV low.

Fix
---

Reset drives every sh line high, so every hold tracks the integrator's reset level until its lane's first slot.

Run
---

Testbench linearity at tt, schematic (inl_pct 0.16% and swing_v 0 before, 0.013% and 1.0 V after).
