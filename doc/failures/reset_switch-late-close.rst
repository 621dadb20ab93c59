Reset switch closing late in the drawn core
===========================================

Cause
-----

At the start of every slot the lane's hold, still at its value from the previous frame, joins the integrator output through its sample switch, and the reset switch closes across Cint. When the lane read before was dark, the output is at 0.4 V, the hold pulls it up within a few ns, and the OTA starts slewing at once. When the lane read before was at full scale, the output and the hold are both near 1.1 V, and nothing moves until the reset switch conducts. In both cases the OTA has to take about 1.4 pC off the hold with its folding sinks, which carry about 7.8 uA at slow, so the history of the output decides how much of the 500 ns reset is left once the slew is over.

The switch driver closed the switch in two slow stages. A 0.42/4 pull-up charged a 4/4 gate capacitor on gn, and a 0.42/4 pull-down took gp low only after gn had nearly reached VDD. The drawn cell adds about 22 fF on gn and 13 fF on gp, so at slow, with the output at 1.1 V, the switch passed 10 uA only 116 ns after ret rose, against 88 ns on the schematic. The OTA then came back to VREF only as the reset opened. Its mirror node, left near 1.15 V while the fold node was clamped, was still recovering, and the summing node undershot. When the reset opened, the summing node sat at 0.3868 V after a full-scale lane and at 0.3968 V after a dark one, and the photodiode capacitance of the new lane moved that difference onto Cint during integration.

Run: testbench readout at slow with the four core leaves extracted. history_mv was 5.23 mV against a limit of 1 mV (0.37 mV on the schematic). With one leaf extracted at a time it was 1.49 mV for reset_switch, 0.72 mV for ota, 0.56 mV for cap_array and 0.37 mV for lane_switch. A copy of the deck saved the summing node, the integrator output, the fold and mirror nodes, the hold of lane 0 and the gates of the reset switch over both reset periods.

Fix
---

The gate capacitor is now 2/2, and gp is driven by a plain inverter (0.42/0.15 pull-down), so the PMOS path closes together with the NMOS path instead of one slow stage later. The switch still turns on more than 5 ns after ret at fast, after the sample switch of the previous lane, which opens on the same edge.

.. list-table:: Time from the ret edge until the switch passes 10 uA, reset switch alone, out at 1.1 V, sum at 0.4 V, ret through 2 kOhm with a 1 ns edge (ns)
   :header-rows: 1

   * - Netlist
     - slow, before
     - slow, after
     - fast, before
     - fast, after
   * - schematic
     - 88
     - 24
     - 30
     - 7.6
   * - extracted layout
     - 116
     - 52
     - 38
     - 17

On the schematic the switch starts to conduct (1 uA) 7.2 ns after the edge at fast and 14 ns at slow. These figures come from a transient of the reset switch alone at slow and fast, schematic and extracted, which has no testbench entry.

With the extracted core the summing node now sits at 0.3964 V when the reset opens after a full-scale lane, 0.4 mV from the level after a dark lane.

.. list-table:: history_mv, testbench readout, four core leaves extracted (mV)
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 0.03
     - 0.03
   * - slow
     - 5.23
     - 0.19
   * - fast
     - 0.008
     - 0.008
   * - slow, 1.62 V, 95 C
     - 0.13
     - 0.03
   * - fast, 1.62 V, 95 C
     - 0.022
     - 0.016

The margin at slow is still small. After a full-scale lane the summing node is 1.9 mV from its final level 50 ns before the reset opens and 0.4 mV 25 ns before it, so a switch closing 50 ns later again would bring history_mv back to about 1 mV. What is left of the reset is set by the OTA's slew on the hold and by the recovery of its mirror node, not by the switch.

Overload residue
----------------

At slow the late reset also hid part of the overload residue. In the overload testbench the dark lane read after the clamped lane came out 0.41 mV high with the old driver and now comes out 1.04 mV low (1.0 mV limit). With the old driver the reset after the clamped lane ended with the summing node still 2.5 mV below its settled level 25 ns before the reset opened, which left about 1.4 mV in the dark lane and cancelled most of the error of its read. That error remains. When the read starts, the buffer slews from 1.29 V to 0.4 V on the 2 pF load for about 1.1 us, its input devices draw displacement current from the bus and the hold, and the summing node is still 2.7 mV below VREF when the lane switch opens at cycle 15. The photodiode capacitance leaves with that charge (about -0.8 mV on the held output), and the floating hold moves by a further -0.28 mV as the buffer settles after the sample. Testbench overload at slow with the four core leaves extracted, both drivers, with the summing node, integrator output, bus, buffer output and the OTA bias nodes saved over the reset and the read of lane 1.
