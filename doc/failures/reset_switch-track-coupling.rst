Reset switch tracks beside each other
=====================================

Cause
-----

Every net of a drawn transistor row has one metal-2 track along the cell. With the output clamp added, the reset switch grew to 176 um, and its out and sum tracks ran side by side over that length. The extraction put 15.5 fF between sum and out, which adds to Cint (0.44%). With the extracted core in the steps testbench at typical, the gain error read -0.76%, against +0.04% on the schematic.

Fix
---

The vss track now lies between out and sum, the clamp's series stacks are folded into blocks of vertical strips, and the reset switch's tracks start at their leftmost strap. The coupling between sum and out in the reset switch is now 0.70 fF, and the same testbench reads -0.36%, most of it from the 11.4 fF between the array's top and bottom plate wiring.

Run
---

Extraction of reset_switch by the signoff extract command on signoff/core.toml, and the steps testbench at tt on a copy of the channel configuration with the four drawn cells as extracted layout and every other block as schematic.
