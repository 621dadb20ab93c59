Buffer phase margin below 60 degrees
====================================

Cause
-----

The first compensation (1.8 pF Miller capacitor, about 10 kOhm nulling resistor, output stage at 30 uA) crossed over at 6.8 MHz with a second pole close behind it. The margin was 50 degrees at 0.4 V and 43 degrees at 1.2 V. Halving the output stage current to meet the supply budget then moved the second pole down and left 60 degrees at fast only by chance. Lengthening the summing-stage mirror to L = 16 um for matching added a mirror pole and cost another 15 degrees.

Fix
---

The Miller capacitor was raised to 38 by 38 um (about 2.9 pF), the nulling resistor to 12 um of res_high_po, the output stage was set to 20 uA and the mirror was kept at W = 12 um, L = 8 um. The margin is now at least 65 degrees at every corner and the slow-corner unity-gain frequency stays at 3.9 MHz.

Run
---

Testbench buffer_loop at tt, slow and fast, schematic.

A first version of the testbench shared one input network between the voltage and current injection copies. The large input gates coupled each copy into the other and the computed loop gain sat near -1 over a wide band, which the closed-loop step response did not show. Each copy now has its own input network.
