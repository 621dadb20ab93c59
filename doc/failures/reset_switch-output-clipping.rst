Integrator output clipped by an overloaded lane
===============================================

Cause
-----

A lane at 4 uA, ten times full scale, drove the integrator output into the supply within 1 us of its slot. At the fast corner the output reached 1.98 V, and the low-Vt PMOS of the open sample switch of the hold being read, and of the open read switch of the overloaded hold, had no gate margin left. The dark lane read during the overloaded slot came out at 1.136 V instead of 0.402 V. At the slow corner the overloaded hold settled at 1.628 V, above the supply, and the next lane's hold was sampled while the buffer and the OTA were still recovering from that level, 42 mV low. While the output was clipped, the summing node fell to -0.55 V and took the overloaded photodiode with it.

Fix
---

The reset switch block now holds the integrator output 0.22 to 0.33 V below VDD. A replica low-Vt PMOS diode carries 2 to 3 uA from three series 0.5/8 NMOS devices with their gates on VDD, and its gate node biases a sense PMOS whose source is on the output. The sense current is compared with twelve series 0.5/8 devices, a quarter of the replica current, and only when it wins does the comparison node rise and open a low-Vt NMOS from the output to the summing node. Below the threshold that gate sits at VSS, 0.4 V below the summing node, so the clamp leaks less than 5 pA into it at 1.31 V even at ff, 95 C and 1.62 V. Because the sense device and its replica have the same length and type, the threshold follows VDD rather than the threshold voltage of the process.

.. list-table:: Output at which the clamp carries 4 uA, DC sweep of the block
   :header-rows: 1

   * - Corner
     - Clamp (V)
   * - ff, 95 C, 1.62 V
     - 1.356
   * - ss, 95 C, 1.62 V
     - 1.362
   * - ss, -40 C, 1.62 V
     - 1.395
   * - tt, 27 C, 1.8 V
     - 1.526
   * - ff, 95 C, 1.98 V
     - 1.652

When the overloaded lane is deselected, the clamp keeps pulling until its comparison node falls, so the lane is held 40 to 60 mV below the clamp, at 1.316 V at fast with 1.62 V and 95 C against 1.308 V for a full-scale lane.

The sense PMOS draws current from the output as the output approaches the threshold, about 90 nA at 1.284 V at slow, and the OTA needs a little more input to supply it. The 500 nA point of the linearity sweep at slow, at 1.284 V, therefore comes out 1.0 mV lower than without the clamp, and the swing there is 0.883 V instead of 0.884 V.

A passive clamp was tried first, a wide PMOS from the output to the summing node with its gate one replica drop below VDD. Its knee at 95 C is 90 to 100 mV a decade, so a device that carries 4 uA at 1.40 V passes 0.1 to 0.4 uA at 1.31 V, the top of the range at ff, 95 C and 1.62 V, while one that passes little there clamps above 1.5 V. A sense branch scaled down by four, with 24 series 0.5/16 sink devices, drew only 10 nA at 1.284 V at slow, but its comparison node swung too slowly to follow the output. At fast with 1.62 V and 95 C the dark lane read during the overloaded slot rose by 3.3 mV, and the overloaded lane was held at 1.298 V, below full scale, so the first sizing was kept.

.. list-table:: overload_residue, schematic (mV)
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 6.5
     - 0.15
   * - slow
     - 42
     - 1.17
   * - fast
     - 734
     - 0.054
   * - fast, 1.62 V, 95 C
     - 640
     - 0.26
   * - slow, 1.62 V, 95 C
     - 14.6
     - 0.22

Open at slow
------------

The slow corner still misses the row. The overloaded lane is held at 1.337 V, and the dark lane read after it comes out 1.17 mV low. When its read starts, the bus steps down from the overloaded level. The OTA has not settled from that step when the sample is taken (0.6 mV), and the buffer's input devices move the floating hold as the buffer settles after the sample (0.6 mV). The same happens without any clamp: a lane at 480 nA, held at 1.249 V, leaves 0.85 mV in the next dark lane at slow, and a full-scale lane 0.31 mV. A slower turn-on of the read switch made it worse (2.2 mV), and the clamp cannot sit lower at slow without crossing the top of the range at ff, 95 C and 1.62 V.

Run
---

Testbench overload at tt, slow and fast and at both 1.62 V, 95 C crossings, with the integrator output, summing node, holds, bus and the clamp's comparison node saved at slow. Testbench overload at slow with lane 0 at 480 nA and 600 nA in place of 4 uA, and with a read driver whose switch gates ramp over about 100 ns. Testbench linearity at slow with and without the clamp. DC sweeps of the reset switch block with the output swept and the summing node at 0.4 V at the corners of the table. Schematic throughout, with the other blocks as in the last committed netlists.
