Over-range comparator slowed by its drawn wiring
================================================

Cause
-----

The first drawn over-range leaf ran its comparator on about 1 uA a branch. Extracted, each of its inner nodes carried 16 to 25 fF of wiring, and the delay from the crossing to the fall of run rose from 25, 29 and 18 ns on the schematic to 85, 107 and 63 ns at tt, slow and fast (``overrange_dc``, comparator alone). A lane at 4 uA then overshot the level by about 0.1 V: at slow it was stopped at 1.49 V, and its own next reading after the 500 ns reset came out 4.1 mV high. At ff, 1.62 V, 95 C the dark lane read during its slot moved by 2.0 mV. The model, whose delay came from the comparator alone, read 3.6 to 5.2 mV below the transistors at twice full scale.

Fix
---

Three times the current with the same devices cut the delay only to 65 to 81 ns, because the first stage's gain fell, and longer load devices made it worse (102 to 182 ns). The comparator now runs its output pair at 6 uA on 1/1 devices and its summing-node pair at 4.8 uA, with short loads, which gives 29, 36 and 23 ns extracted. The level is lower when cold, from a stronger bias copy on a 14/25 divider, so that a lane at 4 uA is stopped near 1.36 V at slow. The model's trip level and delay now come from the integrator core stopping lanes at 0.8 and 2.4 uA (``benches/overrange_dc.sp``), where the comparator works with the summing node's dip, and the agreement is 0.84, 0.33 and 1.21 mV at tt, slow and fast (CI run on 02b4e15).

Run
---

``overrange_dc``, ``overload`` and ``overrange`` at tt, slow and fast and at ff, 1.62 V, 95 C through ``signoff sim`` with the leaf extracted, for each sizing above, and the model bench at the three corners.
