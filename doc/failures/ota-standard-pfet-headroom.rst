OTA on standard-Vt pmos devices
===============================

The first OTA used sky130_fd_pr__pfet_01v8 for the input pair, tail, reference
diode and cascode mirror. In the combined models this device needs about 1.17 V
of Vsg for 10 uA at w/l = 10 at typical, and about 1.27 V in the slow corner at
-40 C. With the input common mode at 0.4 V the tail node would sit at 1.67 V in
the slow corner, above the 1.62 V supply, and the reference diode would put the
ibias pin near 0.3 V, where the bias block's output cascode has no room.

Run: ota bench, tt, schematic. The fold nodes sat at 0.085 V with the sinks in
triode, the output branches carried no current, the supply current was 30 uA
and gain_min_db was 38.7 dB.

Fix: every pmos device of the OTA is sky130_fd_pr__pfet_01v8_lvt, which needs
0.73 V of Vsg for 10 uA at w/l = 40 in the slow corner. The tail then keeps
0.45 V of Vds at slow and the ibias pin sits near 0.9 V.
