# Layout

`core.py` draws the five leaf blocks of the integrator core and the output buffer's amplifier from the PDK's layers with the klayout module, places the five leaves as the core and writes one GDS a cell to `build/layout/` (`make layout`). The GDS is never committed. `plot.py` writes `doc/core_layout.png` from `build/layout/core.gds`.

![integrator core](../doc/core_layout.png)

## Cells

| Cell | Size (um) | Drawn as |
|---|---|---|
| cap_array | 83.6 x 84.4 | 5 by 5 MIM units of 13.08 um, Ctest in the centre, the ten Cint units around it, 14 dummies |
| ota | 217.3 x 32.6 | one row of 38 devices and two dummies, PMOS in one n-well |
| reset_switch | 34.8 x 9.2 | one row of 9 devices, the switch pair at the right end |
| lane_switch | 81.5 x 14.8 | one row of 20 devices, the select pair at the left end |
| overrange | 171.4 x 20.4 | a bank of 20 high-resistance poly strips and two dummies, and one row of 29 devices |
| buffer_amp | 332.7 x 69.5 | an NMOS row beside a bank of 6 high-resistance strips and two dummies, a PMOS row mirrored above it, and one 66 by 66 um MIM capacitor |

Every port is labelled on metal in its own cell with the schematic's name. Device sizes come from the netlists only. `core.py` reads each cell's devices (instance name, model, w, l and nets) from the cell's own subcircuit in `spice/` through `netlist.py` (buffer_amp from `spice/buffer.spice`), and the capacitor array takes its unit size from there too, so every unit must be square and of one size. A res_high_po resistor carries its width in the model name (0p35 is 0.35 um), and a w= that disagrees with it is refused. `core.py` itself holds what belongs to the layout alone:

- the placement order of the devices and resistor strips, by instance name
- the dummies, each a copy of one finger of a device or of one strip, with every terminal on its bulk
- the devices drawn in equal parts (NAME_a, NAME_b), which netgen merges again in parallel
- the track order, the ports of each cell and the end of the cell at which each port leaves
- the capacitor array's map and the side of each unit's top-plate contact

`make layout` stops with a message when a netlist device is not placed, a placed name is not in the netlist, a line cannot be read, the subcircuit is missing, an instance carries m=, or a net of the resistor bank cannot be joined.

### Capacitor array

Every unit sits on its own metal-3 bottom plate, 0.3 um larger than the capm on each side, with 3 um channels between the plates. The map below is seen from above, row 4 at the top (T is Ctest, a number is xcintN, D a dummy).

```
row 4   D   D   9   D   D
row 3   D   5   3   1   D
row 2   D   6   T   7   D
row 1   D   0   2   4   D
row 0   D   D   8   D   D
```

The ten Cint units are point-symmetric about Ctest. Each of them takes its top-plate contact from a cluster of six via3 at one edge, and sum runs on metal 4 over the channels above rows 0, 2 and 3 and up the channel right of column 1 to the top edge. Keeping metal 4 off the bottom plates matters because Magic counts metal 4 over metal 3 as wiring capacitance even under the capm. The bottom plates of the Cint units and the dummies are joined on metal 3 across every row and up the outer columns, and out leaves on the left edge. tbot leaves Ctest down the channel right of the centre column, and no bridge crosses it. A dummy has both plates on out, joined on a tab at its outer side, so LVS drops it.

### Transistor rows

The switches, the comparator, the OTA and the two rows of the buffer amplifier share one style. The devices stand in one row, NMOS and PMOS in groups, with a tap column beside every device and a tap strip under each group, so no diffusion lies more than a few um from a tap. Devices wider than 20 um are folded into equal fingers with drain and source alternating. Source, drain, gate and tap columns are strapped on metal 1 up to one metal-2 track a net. The most sensitive net is on the top track, so no other strap crosses it (sum in the switches and the comparator, inn in the OTA). Gates shorter than 1 um get 0.6 um of diffusion on each side, to leave room for the gate strap between the source and drain straps, which makes their ad and as about twice the schematic's.

In the OTA every track crosses the cell. In the other cells a port's track runs from its first strap to the end of the cell where the core connects it, and an internal net's track only spans its own straps. The reset switch and the comparator have every port at the right end, and the lane switch at the left end. To keep sum short, the devices on sum stand next to that end: the switch pair in its own NMOS group after the PMOS in the reset switch, the select pair before the other devices in the lane switch, and the summing-node pair (xmb4, xmb3) last in the comparator. In the reset switch vss lies between out and sum, and in the comparator vdd lies under sum.

A series stack on one gate net whose middle nodes go nowhere else is drawn as vertical diffusion strips under one poly sheet, joined alternately at the top and bottom on li, so a long stack takes a few um of the row instead of its whole length. The buffer amplifier's bleed pair (xnbleed2, xnbleed1) is drawn this way.

A PMOS device whose bulk is not vdd stands with its neighbours of the same bulk in an n-well of its own, tapped to that net, 2 um of row away from the next n-well.

The OTA's input pair is placed as min1, mip1, mip2, min2 between two dummies of one finger each (a common centroid along the row), the tail units as tail, ref, tail, tail, ref, tail, and the ten folding sinks alternate a and b on each side of the two vbn diode units. The dummies have every terminal on vdd.

### Resistor bank

The comparator's divider and the buffer amplifier's resistors stand left of their rows as a bank of horizontal strips, each one res_high_po of the netlist, with the bodies ending together on the right:

| Part | Drawn as |
|---|---|
| body | poly of the model's width (0.35 or 5.73 um) and l long, under the poly resistor marker (66/13) |
| head | 2.08 um of poly beyond each end of the marker, 0.19 by 2.0 um licon slots starting at the marker's edge at a 0.71 um pitch across the strip (one for 0.35 um, eight for 5.73 um), li over the whole head |
| implants | one rpm (86/20) 0.2 um, one psdm 0.11 um and one npc 0.095 um around all the poly of the bank |
| spacing | 0.48 um between strips, the spacing of the kit's own cell |
| ring | p+ tap on li, 0.7 um from the poly, its bottom side joined to the row's first tap strip |

Magic reads each strip as the res_high_po of its width with l equal to the marker's length (50 um in the comparator), and netgen merges the 4 strips above vtrip and the 16 below it in series. The strips are stacked from vss at the bottom to vdd at the top (xrb16 to xrb1, then xrt4 to xrt1) and joined in series on li at alternate ends. The vss end and both dummies tie to the ring on li. The vtrip join and the vdd end each take one mcon and a metal-1 strap up to their tracks, from the right-hand heads. One dummy strip lies at each end of the bank, so every active strip has a neighbour on both sides and the 16:4 ratio is not disturbed by the edges. A dummy has both ends on vss, so LVS drops it.

Strips that share a net other than the body are joined in series at alternate ends. A strip that shares none keeps the netlist's order of its ends, left then right. Every end that is neither joined nor in a run of body ends at the bottom or top of the bank takes an mcon and a metal-1 strap to its track, at the first slot along its head that no other strap of a crossing span uses (0.5, 1.1 and 1.7 um from the body in the comparator, five slots at the least metal-1 pitch of 0.4 um in the buffer amplifier).

### Buffer amplifier

buffer_amp is the amplifier inside the buffer, whose feedback from out to inn is left to the level above. Its 66 by 66 um Miller capacitor is as tall as two rows of devices with their tracks, so the devices stand in two rows and the capacitor at the left end:

- an NMOS row of 15 devices and two dummies, with the resistor bank at its left end and its tracks above it
- a PMOS row of 14 devices and two dummies, mirrored, so its tracks lie below it and 1.2 um above the NMOS row's tracks
- xcc left of the bank, with its top plate on comp and its bottom plate on out

Every port's track runs to the right end of the cell, where it is labelled on metal 2. The origin is the lower left corner of the NMOS row's first tap column at the bottom of its diffusion, and the cell spans x from -127.9 to 204.8 um and y from -1.0 to 68.5 um.

| Port | Track y (um) | Row |
|---|---|---|
| vss | 21.62 | NMOS |
| out | 25.22 | NMOS |
| inn | 33.62 | NMOS |
| inp | 34.22 | NMOS |
| ibias | 37.82 | PMOS |
| vdd | 45.62 | PMOS |

inp takes the track of each bundle next to the other bundle, so no strap of either row crosses it. Each of the 16 nets that both rows use crosses between its two tracks on one metal-3 riser, at least 1 um from the next, where both tracks run or one of them is lengthened least.

The input pairs are drawn in halves as a common centroid along their rows, xmn1_a, xmn2_a, xmn2_b, xmn1_b and xmp1_a, xmp2_a, xmp2_b, xmp1_b, each between two dummies of one finger of the pair. The dummies of the NMOS pair have every terminal on vss and those of the PMOS pair on tail. xmsw, the PMOS pair and their dummies stand in their own n-well, tapped to tail. The PMOS sources on ibf stand side by side in the vdd n-well (xpsw, xpcn, xptail, xpt1, xpt2, xpo), and the fold sinks xnb1 and xnb2 stand side by side between their cascodes. All of them are drawn in the same orientation, source on the left.

The bank holds, from the bottom, a dummy of xrdl, xrdl, xrdr, a dummy of xrdr, then xrf, xrsw, xrcn and xrz. The two 5.73 um strips are matched like the sinks they degenerate, with their vss ends joined to the ring on the right and a dummy on either side. The shorter strips stand at the top, so that their left heads, 8 and 3.4 um left of the common right end, take no slot from the long strips.

The capacitor is drawn by its own function from the netlist's w and l. The metal-3 bottom plate is 0.2 um larger than the capm on every side, as in the PDK's own cell, and a column of via3 0.2 um inside the capm's right edge joins the top plate to a metal-4 strip. The comp track ends 2.2 um right of the capm in a via stack up to a metal-4 arm onto that strip, and the out track ends 0.8 um right of the capm under a metal-3 tab of the bottom plate. The via stack's metal-3 pad stands 1.8 um clear of the capm, because Magic asks for 1.34 um between a capm and unrelated metal 3.

## Core

The OTA, the reset switch and the over-range comparator are stacked at the left, and their tracks end 16 um left of the array. The four lane switches are stacked above the array. One riser a net stands in that gap, from left to right sum, out, vref, ibias, vdd, vss, ret, run, vpark and the lanes' sum, each 1.5 um from the next. Sum runs on metal 4 from the OTA's inn track past the reset switch and the comparator to a bus above the array, which joins the array and a second metal-4 riser along the lane switches' left ends. Out rises on metal 3 from the OTA past the reset switch to the comparator and reaches the array's left edge on metal 2 under the other risers. vref and ibias join the OTA's inp and ibias tracks to the comparator, ret joins the reset switch and the comparator, and run joins the comparator to the four lane switches. trip is labelled at the comparator's right end. `core.py` prints the lengths of the two core routes:

| Net | metal 2 (um) | metal 3 (um) | metal 4 (um) | total (um) |
|---|---|---|---|---|
| sum | 11.3 | | 169.1 | 180.4 |
| out | 23.5 | 36.0 | | 59.5 |

## Sign-off

`signoff run signoff/core.toml` judges the five cells: DRC in the PDK's KLayout deck and in Magic's full rules, LVS, extraction of capacitance, and the OTA's lowest DC gain over 0.4 to 1.2 V output in the extracted core with the comparator's input on out (benches/core_ota.sp, with a 10 uA bench bias current in place of the bias block). Every cell has zero DRC errors in both decks and matches its schematic (11, 38, 9, 20 and 49 devices). The figures below come from that run on the layout described here.

| Corner | Lowest OTA gain, extracted layout (dB) |
|---|---|
| tt | 65.91 |
| slow | 65.12 |
| fast | 65.36 |

buffer_amp is listed in `signoff/layout.toml` with the other channel blocks. Checked alone, it has zero DRC errors in both decks and matches its schematic. The extracted cell adds 14 fF between comp and out, 0.2% of xcc.

The planted fault `tests/faults/cint_top_plate_open.patch` leaves out the top-plate contact of one Cint unit and must fail LVS.

The extracted array adds 11.4 fF between its sum and out wiring, 0.33% of Cint, and 1.2 fF between sum and tbot, 0.33% of Ctest (`signoff extract signoff/core.toml cap_array`). The other cells' wiring on sum is 3.9 fF in the reset switch, 5.3 fF in each lane switch and 3.2 fF in the comparator.
