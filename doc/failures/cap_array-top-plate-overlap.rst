Metal 4 over the whole MIM unit
===============================

Cause
-----

The first capacitor array covered each MIM unit with a metal-4 plate and a full via3 array, the way the PDK's generator draws a single capacitor, and joined the plates on metal 4. Magic's extraction counts metal 4 over metal 3 as wiring capacitance even where the capm layer lies between them. The extracted array therefore carried 168.6 fF from sum to out (4.8% of Cint) and 16.1 fF from sum to tbot beside the eleven MIM devices. Ctest and Cint moved together, so the test-mode ratio barely changed, but the integration gain would have fallen by almost 5% in every extracted simulation.

Fix
---

Each unit now takes its top-plate contact from one cluster of six via3 at one edge, and the summing node runs in metal 4 over the channels between the units, so almost no metal 4 lies over a bottom plate. The extraction gives 11.4 fF from sum to out and 1.2 fF from sum to tbot, 0.33% of Cint and of Ctest alike. The dummies keep a full metal-4 plate, because both of their plates are on out.

Run
---

Extraction of cap_array by the signoff extract command on signoff/core.toml, extracted layout, wiring capacitances Cw of build/extracted/cap_array.spice before and after the change.
