Test injector turning on too fast
=================================

The first injector driver charged each path's gate through a 0.42/4 pfet into
a 2/2 nmos gate capacitor. At the fast corner the vtest path began to conduct
2.2 ns after tstep rose, and the vss path 2.3 ns after it fell, below the 5 ns
that every switch driver must hold so that switches changing on one edge never
overlap.

Run: a transient of the test injector alone with tstep through 2 kOhm with
1 ns edges, vtest from 1.0 V through 1 kOhm and a 350 fF cap_mim_m3_1 unit on
tbot, at tt, slow and fast, schematic. This run has no bench entry.

Fix: the pull-ups are 0.42/8 and the gate capacitors 3/3. The paths now open
8.1 ns after the edge at fast (10.9 ns at tt, 17.1 ns at slow) and close within
1.2 ns at every corner.
