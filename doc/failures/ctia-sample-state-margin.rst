CTIA loop margin in the sample state at low capacitance
=======================================================

Cause
-----

In cycle 15 the lane is deselected and its hold and the read bus hang on the integrator output through the sample and read switches. At ss, 1.62 V and -40 C the sample switch is about 30 kOhm near 0.8 V, so above a few MHz the 2 pF hold no longer loads the OTA, which then drives little more than its wiring and the array's bottom plates. With the lane deselected the feedback factor is close to one, and the loop crosses over near 19 MHz, where the fold and mirror poles of the OTA (2.5 uA cascodes) take the phase. With low R and C the wiring is lighter still.

Run: testbench ctia_loop through ``make crossings``, four core leaves extracted. The sample-state phase margin was 44.4 degrees at ss, 1.62 V, -40 C with low R and C, and 62.0 degrees at slow, against at least 60. The loop testbench loaded the OTA with a bare 2 pF capacitor before, which hid the case (74.5 degrees at slow).

Fix
---

Open. Two loads were tried in scratch copies of the channel. 300 fF more on OUT_INT raised the margin to 53.8 degrees, and read_history at slow rose from 0.19 to 0.75 mV, because the reset then slews a larger load. A capacitor from the summing node to VSS lowers the feedback factor without loading the slew: 300 fF gave 54.9 degrees, and 800 fF gave 67.9 degrees with read_history 0.69 mV and INL 0.085% at slow. It would need a drawn capacitor, a vss port on the array and a new noise estimate. Faster fold and mirror poles in the OTA are the other way.
