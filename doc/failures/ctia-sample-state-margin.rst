CTIA loop margin in the sample state at low capacitance
=======================================================

Cause
-----

In cycle 15 the lane is deselected and its hold and the read bus hang on the integrator output through the sample and read switches. At ss, 1.62 V and -40 C the sample switch is about 30 kOhm near 0.8 V, so above a few MHz the 2 pF hold no longer loads the OTA, which then drives little more than its wiring and the array's bottom plates. With the lane deselected the feedback factor is close to one, and the loop crosses over near 19 MHz, where the fold and mirror poles of the OTA (2.5 uA cascodes) take the phase. With low R and C the wiring is lighter still.

Run: testbench ctia_loop through ``make crossings``, four core leaves extracted. The sample-state phase margin was 44.4 degrees at ss, 1.62 V, -40 C with low R and C, and 62.0 degrees at slow, against at least 60. The loop testbench loaded the OTA with a bare 2 pF capacitor before, which hid the case (74.5 degrees at slow).

Fix
---

The sample switch of each hold was widened from 0.5/0.35 NMOS and 2/0.5 PMOS to 1.25/0.35 and 5/0.5, which keeps it near 12 kOhm at 0.85 V at ss, 1.62 V, -40 C against 30 kOhm before. The hold's 2 pF then stays on the integrator output up to the crossover. The lane's hold is already part of the reset load, so unlike an added capacitor this does not slow the reset, and read_history at slow fell from 0.19 to 0.05 mV. The sample-state margin at ss, 1.62 V, -40 C with low R and C rose from 44.4 to 77.6 degrees at 0.8 V and from 40.4 to 67.7 degrees at 0.85 V. The reset state lost about 5 degrees at every corner, because the wider NMOS removes most of the lead that the hold's zero gave at 0.4 V.

Three loads were tried first in scratch copies of the channel. 300 fF more on OUT_INT raised the margin to 53.8 degrees, and read_history at slow rose from 0.19 to 0.75 mV, because the reset then slews a larger load. A capacitor from the summing node to VSS lowers the feedback factor without loading the slew: 300 fF gave 54.9 degrees, and 800 fF gave 67.9 degrees with read_history 0.69 mV and INL 0.085% at slow. A snubber of 15 kOhm and 0.5 pF on OUT_INT gave 65.6 degrees and read_history 2.09 mV at slow.

The loop testbench took the sample state at 0.8 V alone. The sample switch is most resistive near 0.85 V, and there the old switch gave 56.2 degrees at slow, a corner that the testbench reported as 62.0. The testbench now takes the sample state at 0.5, 0.8, 0.85 and 1.2 V.

Runs: ``signoff sim`` of ctia_loop at slow and at the crossing ss_low_rc (``benches/crossings.toml``) before and after, and the sample state alone at 0.75 to 0.9 V from the deck that signoff wrote for those runs.
