Sample PMOS leakage beside a clamped lane
=========================================

Cause
-----

The overload testbench at fs, 1.62 V, 95 C gave 1.17 mV against 1 mV. The lane that reads wrong is not a lane beside the clamped one in the loaded frame but the dark reference itself. Lane 3 of the dark frame is read during lane 0's slot of the next frame, when lane 0 already carries ten times full scale and the clamp holds OUT_INT at 1.36 to 1.40 V. Lane 3's hold is then on the bus, and its open sample PMOS has OUT_INT on one side and the hold at 0.4 V on the other. With its source at that level the 5/0.5 low-Vt PMOS leaks 0.3 to 1 nA at fs, 95 C, so the reading of lane 3 rose by 1.16 mV over the read, while lanes 0 to 2 of the same frame read within 0.01 mV of each other. The slow corner and the other crossings hide it because the fs process has the leakiest low-Vt PMOS of the kit's corners (68 pA at fs and 20 pA at ff, 95 C, for the same device with its source at 1.31 V).

Fix
---

The sample PMOS is now 11/0.75. With its source at the clamp level it leaks 52 to 178 pA at fs, 95 C, and with its source at 1.31 V it leaks 12 pA at fs, 95 C and 5.3 pA at ff, 95 C. At ss, 1.62 V, -40 C it conducts 45 uS at 0.85 V, 13% more than the 5/0.5 device. The extra width keeps the CTIA loop's sample-state margin above 60 degrees, which a narrower device at L = 0.75 um lost because of its larger junctions on OUT_INT and the hold.

.. list-table::
   :header-rows: 1

   * - Sample PMOS
     - Overload residue at fs, 1.62 V, 95 C (mV)
     - CTIA loop margin at ss, 1.62 V, -40 C, low R and C (deg)
   * - 5/0.5
     - 1.17
     - 67.7
   * - 7/0.75
     - 0.30
     - 58.4
   * - 9/0.75
     - 0.35
     - 62.2
   * - 11/0.75
     - 0.41
     - 65.7

With 11/0.75 the other figures moved little. At slow the overload residue is 0.986 mV and INL 0.058% FS. Settling at tt and fast rose from 1.58 and 1.59 us to 1.67 us, because the larger PMOS channel charge gives a larger pedestal at full scale and settling is timed from the sample. The test-mode gain error at fast is 0.215%. Droop at fs, 1.62 V, 95 C fell from 0.108 to 0.077 mV.

Run
---

``signoff sim`` of the overload, ctia_loop, readout, linearity, testmode and droop testbenches in scratch copies that differed only in the sample PMOS, at the corners named above, with the integrator core extracted and the other blocks from their schematics (``--samples 0``). Lane readings of the overload testbench were taken with ``benches/readings.py``. Leakage and conductance are operating points of the single devices with their junction areas and gmin at 1e-15 S, with the drain at 0.4 V and the gate and well at 1.62 V for leakage, and 0.86 V against 0.85 V with the gate at 0 for conductance. The leakage at the clamp level comes from the single-device simulations of the review of this change.
