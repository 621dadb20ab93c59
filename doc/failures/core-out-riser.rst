Core output riser short of the OTA
==================================

Cause
-----

The metal-3 riser that joins out in the core ran from the array's out stub up to the reset switch. When the OTA's wide devices were folded into fingers of at most 20 um, the OTA became 32.6 um tall and its out track (near 30 um) ended up below the array's out stub (35.4 um). The OTA's out track was then joined to nothing, and the OTA drove an open net.

Fix
---

The riser now spans from the lowest to the highest of the three out connections (array, OTA and reset switch), whatever the heights of the blocks.

Run
---

LVS of the whole drawn core against the integrator schematic without its estimated wire loads, through a scratch configuration outside signoff/. It reported the OTA's drain net on out as an unmatched net of the layout. The four leaf cells had passed their own LVS, which cannot see the core's wiring.
