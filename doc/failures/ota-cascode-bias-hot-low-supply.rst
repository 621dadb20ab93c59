OTA gain lost above 1.1 V when hot at low supply
================================================

Cause
-----

The pmos cascode gates were biased from a 2/4 low-Vt diode, which runs in strong inversion. Its Vsg rises with temperature while the cascodes' Vsg, in moderate inversion, falls, so the top pair of the mirror was given 0.33 V of Vds at fast, 1.62 V and 95 C against a Vdsat of 0.17 V. With the output at 1.2 V the output-side cascode was left 0.08 V of Vds and ran in triode. The vbn and vcn branches were fed by 2/1 and 2.5/1 pmos devices, which fall in another width bin of the models than the 5/1 reference, so the sinks carried 25 % more than designed at typical and the cascode current reached 13.7 uA at fast. That current set the stack's Vdsat.

Run: testbench ota, schematic. gain_min_db was 42.4 dB at fast, 1.62 V, 95 C (31.7 dB at 1.32 V) and 51.2 dB at slow, 1.62 V, 95 C.

Fix
---

Each cascode gate is now set by a copy of its cascode over a short triode device whose gate is on the same node. The top pair's Vds then follows its own Vdsat, from 0.11 V at slow to 0.18 V at fast and 95 C. Every pmos current source is the same 5/1 unit. The cascode current is 2.5 uA (five 12/4 sinks a side against a 10 uA half tail), so the stack stays near weak inversion, and the cascodes are 100/2 for a small Vdsat. The top pair is 40/1, because its gates load the mirror node and a larger pair (100/2) took the CTIA phase margin down to 54 degrees at typical. The input quad is 4 x 40/1, and the fold nodes get their own tracking bias.

The OTA gain on the schematic (testbench ota) over 0.4 to 1.2 V is now:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (dB)
     - After (dB)
     - After, at 0.35 V and 1.32 V (dB)
   * - tt
     - 66.6
     - 66.0
     - 64.6, 67.6
   * - slow
     - 64.9
     - 64.0
     - 63.5, 61.8
   * - fast
     - 63.2
     - 64.8
     - 59.7, 70.6
   * - sf, 1.8 V, 27 C
     - 66.2
     - 64.9
     - 63.7, 66.3
   * - fs, 1.8 V, 27 C
     - 66.8
     - 67.0
     - 65.4, 68.9
   * - ss, 1.62 V, -40 C, low R and C
     - 64.6
     - 65.4
     - 64.7, 62.6
   * - ff, 1.98 V, 95 C, high R and C
     - 64.2
     - 65.4
     - 62.6, 69.2
   * - slow at 1.98 V
     - 67.3
     - 64.9
     - 64.4, 66.1
   * - fast at 1.62 V, -40 C
     - 60.5
     - 66.0
     - 65.3, 63.3
   * - fast at 1.62 V, 95 C
     - 42.4
     - 64.9
     - 60.5, 54.3
   * - slow at 1.62 V, 95 C
     - 51.2
     - 65.1
     - 62.5, 58.3

The CTIA phase margin (testbench ctia_loop) is 71.6, 74.0 and 67.1 degrees at tt, slow and fast. Above 1.2 V at 1.62 V and 95 C the gain still falls below 60 dB (54.3 dB at fast, 58.3 dB at slow, at 1.32 V), because the two pmos devices then share 0.30 V with a Vdsat near 0.09 V each.
