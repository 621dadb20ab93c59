OTA slow to recover from a reset after a full-scale lane
========================================================

Cause
-----

With the cascode current cut to 2.5 uA, each side's sinks (12.5 uA) carry less than the whole 20 uA tail. When the reset switch closes on an output near 1.1 V, the summing node jumps up, the pair steers its whole tail into one fold node, and that node rises to about 1.25 V and cuts off its nmos cascode and the mirror. At slow the OTA then needed about 0.6 us to settle, longer than the 0.5 us reset. The summing node was still about 14 mV from VREF when reset opened, and the photodiode capacitance of the next lane moved that charge onto Cint, so a full-scale lane read after a full-scale lane came out 5 mV higher than after a dark one.

Run: testbench readout at slow, schematic. history_mv was 5.09 mV against a limit of 1 mV (0.04 mV with the earlier OTA).

Fix
---

A 4/1 nmos diode from each fold node to VSS clamps the node near 0.7 V. In normal operation the fold nodes sit at 0.11 to 0.21 V and each clamp leaks at most 1.4 nA (fast, 95 C). history_mv is now 0.45 mV at slow, 0.04 mV at typical and below 0.01 mV at fast (testbench readout, schematic). Raising the cascode current instead, to 5 uA, brought the OTA gain down to 56.8 dB at slow, so the clamps were kept.

The remaining 0.45 mV at slow comes from the downward slew of the output during reset, which the 12.5 uA sinks set at slow to about 2 V/us.
