Bias core on standard-Vt pmos devices
=====================================

The first bias used a sky130_fd_pr__pfet_01v8 mirror (w=4, l=2) over the
K = 4 nmos pair and a cascoded nmos output on each line. The standard pfet
needs about 1.2 V of Vsg at a few microamperes in the slow corner, so vgp sat
at 0.36 V and left the K = 4 device with about 0.3 V of Vds. The output cascode
held its lower device at 0.14 V, and the pfet_01v8 diode of the dummy consumer
put the ib_ota pin at 0.39 V, where the cascode had no room. The core also ran
at only 2 uA a branch with a 30 um resistor.

Run: startup bench, tt, slow and fast, schematic. The ib_ota line gave 4.1 uA
at tt, 2.9 uA at slow and 5.7 uA at fast.

Fix: the mirror is sky130_fd_pr__pfet_01v8_lvt, which puts vgp near 0.74 V at
slow. The output cascode is removed, and l=4 output devices hold the current
within about 2 % between a 0.3 V and a 1.0 V pin. The resistor is 17 um long,
which gives 10.1 uA on each line at tt.
