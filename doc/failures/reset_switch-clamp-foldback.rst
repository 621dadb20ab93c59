Output clamp folding back above full scale
==========================================

Cause
-----

The output clamp in the reset switch regulated the integrator output near 1.41 V at slow through a loop of its own, closed by the OTA and Cint. Its gain at a few microamperes was that of a weak-inversion chain, about 150 uS, which put the loop's crossover near the CTIA's own, with 35 degrees of margin at slow and 0.6 degrees at ss, 1.98 V, -40 C. At slow with a lane at 1 uA the output relaxed between 1.32 and 1.51 V with a period near 1 us, so the held value was the phase at which the sample opened. With a lane at 4 uA the clamp held the output 1.413 V with the summing node 50 mV below VREF, and when the bus joined at cycle 13 the OTA, with no headroom left, let the output fall to 1.21 V, which the hold kept.

A brighter lane therefore read lower than a dimmer one. In the over-range testbench on the circuits of commit 59e2dba (core extracted, rest schematic), the largest fall between successive currents from 0.9 to 10 times full scale was 49.1 mV at tt, 94.7 mV at slow and 82.6 mV at fast, and 71.4 and 123.3 mV at ss and ff at 1.62 V, 95 C. At tt 0.52 uA read 1.442 V and 0.60 uA 1.402 V. At ff, 1.62 V, 95 C a lane at 4 uA read 1.212 V, 0.104 V below a full-scale lane (1.316 V).

Fix
---

The clamp is gone. A comparator in the new over-range leaf stops the lane's integration once the output passes a trip level above the linear range, and a latch keeps the lane parked until ret, so nothing regulates the output and there is no loop. The held value is the trip level plus what the output gains while the select switch opens, and it rises slightly with the current. The over-range testbench now gives a largest fall of -1.26, -1.41 and -0.82 mV (every step rises) at tt, slow and fast and a margin of 0.373, 0.288 and 0.437 V over the full-scale reading, and -0.32 mV and 0.122 V at ff, 1.62 V, 95 C (schematic, before the core was redrawn). The extracted figures are in the run record.

Upward bend at slow
-------------------

The slow linearity sweep bent upward above about 1.15 V with the old core extracted (1.2 mV above the line at 1.20 V, 7.8 mV at 1.42 V), which set the slow swing at 0.887 V. On the schematic it did not bend (swing 0.998 V, edge at the clamp, 1.399 V). Runs of the linearity testbench at slow on commit 59e2dba with one leaf at a time taken back to its schematic placed it in the drawn reset switch: with the reset switch on its schematic and the other three leaves extracted there was no bend (INL 0.082% FS, edge 1.397 V), with the OTA on its schematic it stayed (edge 1.371 V). In the extracted reset switch the bend stayed when every extracted capacitor to sum was removed (edge 1.295 V) and when every one to px and cx was removed (edge 1.292 V), and it vanished when all extracted capacitors were removed (edge 1.402 V). The extracted clamp held the output 45 mV higher than its schematic (top point 1.450 against 1.405 V). The bend is therefore the clamp acting early and unevenly because of the wiring capacitance on its other nodes (out, vb, nt and the threshold and dead-band stacks), which slows the clamp's chain where its own loop already had little margin at slow. It left with the clamp. The slow sweep on the new core reads 0.023% FS INL on the schematic with its edge at the trip level.

Run
---

``overrange`` (the over-range testbench) at tt, slow and fast and at ss and ff at 1.62 V, 95 C before and after the change, ``overload`` at slow with the output and summing node saved, and ``linearity`` at slow on commit 59e2dba in five variants of the reset switch (drawn, schematic, and the drawn netlist without its capacitors to sum, to px and cx, and without any), each through ``signoff sim`` with ``--samples 0``.
