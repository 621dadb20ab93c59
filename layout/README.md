# Integrator core layout

`core.py` draws the four leaf blocks of the integrator core from the PDK's layers with the klayout module, places them as the core and writes one GDS a cell to `build/layout/` (`make layout`). The GDS is never committed. `plot.py` writes `doc/core_layout.png` from `build/layout/core.gds`.

![integrator core](../doc/core_layout.png)

## Cells

| Cell | Size (um) | Drawn as |
|---|---|---|
| cap_array | 83.6 x 84.4 | 5 by 5 MIM units of 13.08 um, Ctest in the centre, the ten Cint units around it, 14 dummies |
| ota | 217.3 x 32.6 | one row of 38 devices and two dummies, PMOS in one n-well |
| reset_switch | 85.9 x 25.4 | one row of 32 devices, the clamp's three series stacks folded |
| lane_switch | 69.3 x 13.0 | one row of 16 devices |

Every port is labelled on metal in its own cell with the schematic's name. Device sizes come from the netlists only. `core.py` reads each cell's devices (instance name, model, w, l and nets) from the cell's own subcircuit in `spice/` through `netlist.py`, and the capacitor array takes its unit size from there too, so every unit must be square and of one size. `core.py` itself holds what belongs to the layout alone:

- the placement order of the devices, by instance name
- the OTA's two dummies, each a copy of one finger of the input device beside it
- the track order and the ports of each cell
- the capacitor array's map and the side of each unit's top-plate contact

`make layout` stops with a message when a netlist device is not placed, a placed name is not in the netlist, a line cannot be read, the subcircuit is missing, or an instance carries m=.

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

The switches and the OTA share one style. The devices stand in one row, NMOS and PMOS in groups, with a tap column beside every device and a tap strip under each group, so no diffusion lies more than a few um from a tap. Devices wider than 20 um are folded into equal fingers with drain and source alternating. Source, drain, gate and tap columns are strapped on metal 1 up to one metal-2 track a net, which runs to the right edge of the cell. The most sensitive net is on the top track, so no other strap crosses it (sum in both switches, inn in the OTA). Gates shorter than 1 um get 0.6 um of diffusion on each side, to leave room for the gate strap between the source and drain straps, which makes their ad and as about twice the schematic's.

A series stack on one gate net whose middle nodes go nowhere else (in the reset switch's clamp, the replica stack of three 0.5/8 NMOS, the threshold stack of eight 0.42/15 PMOS and the dead-band stack of four 0.42/15 PMOS) is drawn as vertical diffusion strips under one poly sheet, joined alternately at the top and bottom on li, so a long stack takes a few um of the row instead of its whole length. In the reset switch the tracks start at their leftmost strap and the ports are labelled at the right end, so sum and out stay short. vss lies between out and sum.

The OTA's input pair is placed as min1, mip1, mip2, min2 between two dummies of one finger each (a common centroid along the row), the tail units as tail, ref, tail, tail, ref, tail, and the ten folding sinks alternate a and b on each side of the two vbn diode units. The dummies have every terminal on vdd.

## Core

The OTA and the reset switch above it end 30 um left of the array, and the four lane switches are stacked above the array. Sum rises from the OTA's inn track and the reset switch on metal 4 and joins the array and a metal-4 riser to the lane switches on a metal-4 bus above the array. Out drops on metal 3 from the OTA and the reset switch to the array's left edge. vdd, vss and vpark rise on metal 3 between the OTA and the array. `core.py` prints the lengths of the two core routes:

| Net | metal 2 (um) | metal 3 (um) | metal 4 (um) | total (um) |
|---|---|---|---|---|
| sum | 52.4 | | 211.6 | 264.0 |
| out | 41.8 | 41.6 | | 83.4 |

## Sign-off

`signoff run signoff/core.toml` judges the four cells: DRC in the PDK's KLayout deck and in Magic's full rules, LVS, extraction of capacitance, and the OTA's lowest DC gain over 0.4 to 1.2 V output in the extracted core with the reset switch's clamp attached (benches/core_ota.sp, with a 10 uA bench bias current in place of the bias block). The figures come from the CI run on commit da72e48.

| Corner | Lowest OTA gain, extracted layout (dB) |
|---|---|
| tt | 65.91 |
| slow | 64.79 |
| fast | 65.26 |

The planted fault `tests/faults/cint_top_plate_open.patch` leaves out the top-plate contact of one Cint unit and must fail LVS.

The extracted array adds 11.4 fF between its sum and out wiring, 0.33% of Cint, and 1.2 fF between sum and tbot, 0.33% of Ctest (`signoff extract signoff/core.toml cap_array`). The channel was also simulated at tt by `signoff sim` on a copy of its configuration in which the four drawn cells carry their layout and every other block stays schematic:

| Testbench | Figure | Four cells extracted | Every block schematic |
|---|---|---|---|
| steps | gain error of four rising steps (%) | -0.36 | +0.04 |
| testmode | test-mode gain error (%) | -0.07 | |
| testmode | test-mode gain error, 16 mismatch samples (%) | -0.15 to 0.08 | |
