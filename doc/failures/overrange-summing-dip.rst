Over-range level rising with the lane current
=============================================

Cause
-----

The first over-range comparator compared the integrator output alone with the trip level. A bright lane pulls the summing node below VREF by the OTA's output current over its transconductance, and the OTA must also charge the tracking 2 pF hold, so a lane at 4 uA held the summing node 60 mV low at tt and 120 mV low at slow. Once the comparator parked the lane, the OTA brought the summing node back to VREF and lifted the output by the same amount. With the level at 15/17 of VDD, a lane at twice full scale read 1.454 V at slow and a lane at 4 uA 1.583 V, 40 mV below the 1.62 V supply. At ff, 1.62 V, 95 C the lane at 4 uA read 1.495 V, where the open low-Vt PMOS switches leak, and the dark lane read during that slot rose by 2.2 mV (overload testbench, schematic).

Fix
---

A second input pair, a low-Vt PMOS pair on vref and sum, adds its current to the output pair's, so the comparator trips when out plus vref - sum reaches the level, which is where the output will settle once the lane is parked. Its tail current (about 1.2 uA) is below the output pair's (about 2 uA), so a dip of the summing node alone cannot set the latch at the start of a bright lane's integration. A lane at 4 uA then reads 38 mV above a lane at twice full scale at slow and 16 mV above it at ff, 1.62 V, 95 C, and the dark lane there moves by 0.67 mV.

In the final comparator the pair's tail is 4.8 uA against 6 uA for the output pair. A tail of half the first size was tried and undercompensated (4 uA read 1.530 V at slow and the overload residue there rose to 1.9 mV).

The comparator's trip instant sets a stopped lane's level, so the over-range testbench runs with a 4 ns step. With the default 20 ns step the readings from 0.8 to 4 uA scattered by 3 to 5 mV at fast and at ff, 1.62 V, 95 C and gave apparent falls of up to 5.3 mV, which vanished with the finer step (the same circuit then rose by 0.2 to 4 mV a step).

Run
---

A scratch copy of the over-range testbench with the output and summing node saved and the overload testbench, at tt, slow and fast and at ss, ff and fs at 1.62 V, 95 C, with the comparator without and with the summing-node pair, its tail at 1.2 and 0.6 um width, and the simulator's step at 20 and 4 ns. Schematic throughout.
