# Layout

`core.py` draws every leaf block of the channel from the PDK's layers with the klayout module, places five of them as the integrator core and the core with the other four as the channel, and writes one GDS a cell to `build/layout/` (`make layout`), with the channel's LEF from Magic (`lef.tcl`). The GDS is never committed. `plot.py` writes `doc/core_layout.png` from `build/layout/integrator.gds` and `doc/channel_layout.png` from `build/layout/channel.gds`.

![integrator core](../doc/core_layout.png)

## Cells

| Cell | Size (um) | Drawn as |
|---|---|---|
| cap_array | 83.6 x 84.4 | 5 by 5 MIM units of 13.08 um, Ctest in the centre, the ten Cint units around it, 14 dummies |
| ota | 217.3 x 32.6 | one row of 38 devices and two dummies, PMOS in one n-well |
| reset_switch | 34.8 x 9.2 | one row of 9 devices, the switch pair at the right end |
| lane_switch | 81.5 x 14.8 | one row of 20 devices, the select pair at the left end |
| overrange | 148.7 x 24.6 | a bank of 25 high-resistance poly strips and two dummies, and one row of 29 devices |
| sample_hold | 125.7 x 32.4 | one row of 20 devices, the 32 by 32 um hold MIM at the right end |
| buffer_amp | 332.7 x 69.5 | an NMOS row beside a bank of 6 high-resistance strips and two dummies, a PMOS row mirrored above it, and one 66 by 66 um MIM capacitor |
| bias | 106.5 x 11.2 | the 8 by 8 um start-up MIM and a bank of one high-resistance poly strip and two dummies at the left end, and one row of 13 devices |
| test_injector | 66.0 x 11.4 | one row of 15 devices |
Every port is labelled on metal in its own cell with the schematic's name. Device sizes come from the netlists only. `core.py` reads each cell's devices (instance name, model, w, l and nets) from the cell's own subcircuit in `spice/` through `netlist.py` (buffer_amp from `spice/buffer.spice`), and the capacitor array takes its unit size from there too, so every unit must be square and of one size. A MIM capacitor in a row cell is drawn with the netlist's w along x and l along y. A res_high_po resistor carries its width in the model name (0p35 is 0.35 um), and a w= that disagrees with it is refused. `core.py` itself holds what belongs to the layout alone:

- the placement order of the devices and resistor strips, by instance name
- the dummies, each a copy of one finger of a device or of one strip, with every terminal on its bulk
- the finger count of a device, where it is not the folding at 20 um
- the devices drawn in equal parts (NAME_a, NAME_b), which netgen merges again in parallel
- the track order, the ports of each cell and the end of the cell at which each port leaves
- the capacitor array's map and the side of each unit's top-plate contact

`make layout` stops with a message when a netlist device is not placed, a placed name is not in the netlist, a line cannot be read, the subcircuit is missing, an instance carries m=, a net of the resistor bank cannot be joined, a device's net has no track, a fold is off the 5 nm grid, or a row cell holds more than one MIM capacitor or has ports at both ends beside one.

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

The switches, the comparator, the OTA, the three smaller channel blocks and the two rows of the buffer amplifier share one style. The devices stand in one row, NMOS and PMOS in groups, with a tap column beside every device and a tap strip under each group, so no diffusion lies more than a few um from a tap. Devices wider than 20 um are folded into equal fingers with drain and source alternating, and a cell can give a device a finger count of its own. Source, drain, gate and tap columns are strapped on metal 1 up to one metal-2 track a net. The most sensitive net is on the top track, so no other strap crosses it (sum in the switches and the comparator, inn in the OTA). Gates shorter than 1 um get 0.6 um of diffusion on each side, to leave room for the gate strap between the source and drain straps, which makes their ad and as about twice the schematic's.

In the OTA every track crosses the cell. In the other cells a port's track runs from its first strap to the end of the cell where the level above connects it, and an internal net's track only spans its own straps. The reset switch, the comparator, the bias and the test injector have every port at the right end, and the lane switch and the sample-and-hold at the left end. To keep sum short, the devices on sum stand next to that end: the switch pair in its own NMOS group after the PMOS in the reset switch, the select pair before the other devices in the lane switch, and the summing-node pair (xmb4, xmb3) last in the comparator. In the reset switch vss lies between out and sum, and in the comparator vdd lies under sum.

A series stack on one gate net whose middle nodes go nowhere else is drawn as vertical diffusion strips under one poly sheet, joined alternately at the top and bottom on li, so a long stack takes a few um of the row instead of its whole length. The buffer amplifier's bleed pair (xnbleed2, xnbleed1) is drawn this way.

A PMOS device whose bulk is not vdd stands with its neighbours of the same bulk in an n-well of its own, tapped to that net, 2 um of row away from the next n-well.

The OTA's input pair is placed as min1, mip1, mip2, min2 between two dummies of one finger each (a common centroid along the row), the tail units as tail, ref, tail, tail, ref, tail, and the ten folding sinks alternate a and b on each side of the two vbn diode units. The dummies have every terminal on vdd.

### Resistor bank

The comparator's divider, the bias resistor and the buffer amplifier's resistors stand left of their rows as banks of horizontal strips, each one res_high_po of the netlist, with the bodies ending together on the right:

| Part | Drawn as |
|---|---|
| body | poly of the model's width (0.35 or 5.73 um) and l long, under the poly resistor marker (66/13) |
| head | 2.08 um of poly beyond each end of the marker, 0.19 by 2.0 um licon slots starting at the marker's edge at a 0.71 um pitch across the strip (one for 0.35 um, eight for 5.73 um), li over the whole head |
| implants | one rpm (86/20) 0.2 um, one psdm 0.11 um and one npc 0.095 um around all the poly of the bank |
| spacing | 0.48 um between strips, the spacing of the kit's own cell |
| ring | p+ tap on li, 0.7 um from the poly, its bottom side joined to the row's first tap strip |

Magic reads each strip as sky130_fd_pr__res_high_po_0p35 with l equal to the marker's length (50 um), and netgen merges the 11 strips above vtrip and the 14 below it in series. The strips are stacked from vss at the bottom to vdd at the top (xrb14 to xrb1, then xrt11 to xrt1) and joined in series on li at alternate ends. The vss end and both dummies tie to the ring on li. The vtrip join and the vdd end each take one mcon and a metal-1 strap up to their tracks, from the right-hand heads. One dummy strip lies at each end of the bank, so every active strip has a neighbour on both sides and the 14:11 ratio is not disturbed by the edges. A dummy has both ends on vss, so LVS drops it.


Strips that share a net other than the body are joined in series at alternate ends. A strip that shares none keeps the netlist's order of its ends, left then right. Every end that is neither joined nor in a run of body ends at the bottom or top of the bank takes an mcon and a metal-1 strap to its track, at the first slot along its head that no other strap of a crossing span uses (0.5, 1.1 and 1.7 um from the body in the comparator, five slots at the least metal-1 pitch of 0.4 um in the buffer amplifier).

### MIM capacitor in a row

A row cell can hold one MIM capacitor. It stands beyond the end of the row away from the ports, level with the bottom of the row unless one of its two tracks would then miss the plate, and each plate joins the end of its own net's track with a straight wire.

| Part | Drawn as |
|---|---|
| capm | the netlist's w along x and l along y |
| bottom plate | metal 3, 0.2 um beyond the capm on three sides as in the kit's own cell, 1.1 um on the side facing the row |
| top-plate contact | six via3 (two rows of three at 0.4 um pitch) 0.2 um inside the capm on the side facing the row, under a 1.2 by 0.8 um metal-4 island centred on the top plate's track |
| top-plate join | metal 4, 0.8 um wide, out to a via stack (via2, a 0.8 um metal-3 pad, via3) at the end of the top plate's track |
| bottom-plate join | two via2 in the wide margin, 0.45 and 0.85 um from the capm, on the bottom plate's track, which ends under the margin |

The pad stands 3.5 um from the capm, more than the 1.34 um that Magic asks between a capm and unrelated metal 3 and the 1.2 um that the KLayout deck asks from the capm grown by 0.14 um. As in the array, metal 4 covers only the contact, so little metal 4 lies over the bottom plate.

### Sample-and-hold

The sample and read drivers stand in an NMOS and a PMOS group at the left, the PMOS switches (xsp, xsdp, xrp) close the PMOS group, the NMOS switches (xsn, xsdn, xrn) form a last group, and the hold capacitor xch stands at the right end with its top plate on hold and its bottom plate on vss. Every port leaves at the left end, where the channel stacks the four holds and joins in, bus, vdd and vss on risers. The capacitors of stacked holds must stand at least 1.2 um apart, the spacing that the KLayout deck asks between MIM bottom plates.

hold takes the lowest track, so its straps are short, and its track spans only the switches and the capacitor's pad (28.5 um). vdd lies above it, and vss lies between in and bus. xsp is drawn as four fingers of 2.75 um and xsn as two of 0.625 um, the finger widths of their dummies (xsdp, two of 2.75 um, and xsdn, one of 0.625 um). Each switch's gate straps then run beside as much hold strap as its dummy's do, and the wiring coupling from sh_n and sh_p cancels at the end of a sample as the overlap capacitance does. The tallest devices (xsdc, xrdc, xrp) are 4 um high, and the capacitor sets the cell's height.

The extracted hold node carries 15.7 fF of wiring capacitance, 0.8% of xch (`signoff extract` on the cell):

| Net | Coupling to hold (fF) |
|---|---|
| vdd, vss | 4.09, 4.66 |
| sh_n, sh_p | 2.37, 2.33 |
| rd_n, rd_p | 0.53, 0.41 |
| in | 0.89 |
| bus | 0.43 |

Most of the coupling to in and bus lies between the drain and source contacts along the switches' width. A move of in between a sample and its read shifts the held value by about 0.044% of the move. in and bus couple by 0.09 fF.

### Bias

The NMOS group comes first, next to the bank: the start-up pair (xms, xmd), then the nine 4/4 units as xmo1a, xmo2a, xmn2a, xmn2b, xmn1, xmn2c, xmn2d, xmo2b, xmo1b. xmn1 sits at the centroid of the four xmn2 units, and each output mirror's two units lie symmetric about it. The PMOS mirror pair (xmp1, xmp2) stands side by side at the right end, where every port leaves. The bank holds xr1 (l = 17 um) between one dummy strip below and one above, its vss end on the ring and src strapped up from its left head. The start-up capacitor xcs stands left of the bank with its top plate on start, the lowest track, and its bottom plate on vdd, the next one, so start runs only from xms and xmd past the bank.

### Test injector

The input buffer, the two slow-rise gate drivers and the inverter of on_test stand in an NMOS and a PMOS group. The 3/3 gate capacitors xcap_test and xcap_gnd, with drain and source on vss, are ordinary devices of the NMOS group. The transmission gate's PMOS (xtest_p) closes the PMOS group, and xtest_n and xgnd_n form a last NMOS group at the right end, where every port leaves. tbot is the top track with vss under it, and carries 7.0 fF of extracted wiring capacitance.

### Ports of the channel blocks

Track heights are given from the cell's origin, the bottom of the diffusion at the left edge of the first tap column. Each port's track ends at the cell's edge.

| Cell | End (x, um) | Port tracks (y, um) |
|---|---|---|
| sample_hold | left (-1.0) | vdd 6.22, sh 10.42, rd 11.02, in 11.62, vss 12.22, bus 12.82 |
| bias | right (71.31) | vdd 6.22, vss 6.82, ib_ota 8.62, ib_buf 9.22 |
| test_injector | right (65.75) | tstep 4.62, vdd 8.22, vtest 8.82, vss 9.42, tbot 10.02 |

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
| out | 23.5 | 39.0 | | 62.5 |

## Channel

The channel cell (479.8 x 248.4 um) places the integrator core at its upper left with the origin at the array's lower left corner. The four sample-and-holds are stacked right of the array, 34 um apart with hold 0 at the bottom, their ports facing the array. The bias (ports at its right end, 22 um left of the array) and the test injector (ports at its right end under tbot) stand in a row 8 um under the core, and the buffer amplifier stands under that row with its right end at x = 82 um.

Between the array and the holds one column of metal-3 risers, 1.5 um apart, carries from left to right OUT_INT, VSS, the bus, VDD and then sh0, rd0 to sh3, rd3, and further down the buffer's output, its bias current and the two test pins:

| Riser | x (um) | Joins |
|---|---|---|
| OUT_INT | 83.2 | a metal-3 tab on the right column of the array, whose dummies have both plates on out, and the four holds' in |
| VSS, VDD | 84.7, 87.7 | the four holds, the buffer and the metal-4 supply lines above and under the core |
| bus | 86.2 | the four holds' bus and the buffer's inp |
| sh0 to rd3 | 89.2 to 99.7 | each hold's sh or rd, up to a pin on the upper edge |
| OUT | 89.2 | the buffer's out and inn, down to a pin on the lower edge |
| ib_buf | 90.7 | the bias's ib_buf, led under the bias and injector row on metal 2, to the buffer's ibias |
| VTEST, TSTEP | 92.2, 93.7 | the injector's vtest and tstep, down to pins on the lower edge |

Every port of spice/channel.spice is labelled on metal in the channel cell. The lane inputs, the selects and VREF leave on metal 2 at the left edge, RET, VPARK and TRIP on the core's risers at the upper edge, and the sh and rd lines at the upper edge. VDD and VSS are labelled on their metal-4 lines above the core, which join the core's own supply risers to the hold column. Two more metal-4 lines under the core join them to the bias and the injector. The OTA's bias current reaches the core's ibias riser from the bias's right end under the core, and Ctest's bottom plate runs 12 um from the array to the injector. `core.py` prints the channel's size and its four top-level routes:

| Net | metal 2 (um) | metal 3 (um) | total (um) |
|---|---|---|---|
| OUT_INT | 77.2 | 105.4 | 182.6 |
| bus | 127.8 | 173.4 | 301.3 |
| OUT | 131.3 | 37.1 | 168.3 |
| TBOT | 1.8 | 10.6 | 12.4 |

The buffer amplifier's NMOS-row ports (vss, out, inn, inp) end 57.6 um short of its right edge, under the longer PMOS row, so their top-level tracks cross that empty part of the cell. `make layout` then writes `channel.lef` with Magic (`lef.tcl`), whose pins are the labelled shapes and whose other metal is an obstruction.

## Sign-off

`signoff run signoff/core.toml` judges the five core cells: DRC in the PDK's KLayout deck and in Magic's full rules, LVS, extraction of capacitance, and the OTA's lowest DC gain over 0.4 to 1.2 V output in the extracted core with the comparator's input on out (benches/core_ota.sp, with a 10 uA bench bias current in place of the bias block). Every cell has zero DRC errors in both decks and matches its schematic (11, 38, 9, 20 and 49 devices).

| Corner | Lowest OTA gain, extracted layout (dB) |
|---|---|
| tt | 65.91 |
| slow | 65.12 |
| fast | 65.36 |

The gains come from the CI run on a clean clone of commit ce6ae15.

`signoff run signoff/layout.toml` judges the four other leaves and the channel in the same way, with the channel's LEF, and one row on the channel extracted as one cell: the gain error of the four-lane steps at the three corners, within 20%. Every cell has zero DRC errors in both decks and matches its schematic (sample_hold 21, buffer_amp 36, bias 15 and test_injector 15 devices after merging, and 342 in the channel), and the LEF has 25 pins. The extracted wiring (signoff run signoff/layout.toml on commit b271a82, whose layout is the same) is 159.6 fF in sample_hold, 1445 fF in buffer_amp, 101.3 fF in bias, 91.9 fF in test_injector and 4729 fF in the channel. `signoff/channel.toml` lists every leaf, the integrator and the channel with its layout, so a testbench that includes the channel or the integrator simulates that level's own extraction.

The planted fault `tests/faults/cint_top_plate_open.patch` leaves out the top-plate contact of one Cint unit and must fail LVS in `signoff/core.toml`, and `tests/faults/hold_top_plate_open.patch` leaves out the metal-4 join between the hold capacitor's top-plate contact and the hold track and must fail LVS in `signoff/layout.toml`.

The extracted array adds 11.4 fF between its sum and out wiring, 0.33% of Cint, and 1.2 fF between sum and tbot, 0.33% of Ctest (`signoff extract signoff/core.toml cap_array`). The other cells' wiring on sum is 3.9 fF in the reset switch, 5.3 fF in each lane switch and 3.2 fF in the comparator.
