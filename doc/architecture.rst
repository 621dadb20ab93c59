Architecture
============

nevctia converts four monitor-photodiode currents into held voltages for the housekeeping ADC. One capacitive-feedback transimpedance amplifier (CTIA) serves the four lanes in turn. A lane is integrated on Cint = 3.5 pF for 7 us, sampled onto its own 2 pF hold capacitor and read through a unity-gain buffer while the next lane integrates.

The photodiode cathode is on the lane pin and its anode on VSS, so the photocurrent leaves the pin. The summing node is held at VREF = 0.4 V, and the integrator output rises from VREF by I·Tint/Cint, which is 0.8 V for 400 nA. The held output spans 0.4 V (dark) to 1.2 V (full scale).

A lane that is not integrated is parked. Its lane switch is a changeover that ties the photodiode to VPARK, a pin of its own near 0.4 V, so the diode never floats and one lane's light never moves another lane's reference. VREF feeds only the OTA's gate.

The hold of the lane being integrated tracks the integrator output for the whole slot. It is reset with the integrator, follows the ramp and opens at the end of the slot. The read bus joins it two cycles before the end of integration, while the integrator output still drives the hold, so the bus never shares charge with a floating hold and the buffer has settled before the sample is taken. The held value then stays on the bus and drives the buffer through the next slot.

::

   IN0..IN3 --> lane switches (select, or park to VPARK) --+
                                                           v
   VTEST --> test injector --> Ctest --------------------> SUM --> OTA, Cint, reset switch --> OUT_INT
                                                                                                 |
                                 sample-and-hold x4 (2 pF, tracks OUT_INT in its own slot) <-----+
                                           |
                                 read bus (joined at cycle 13) --> buffer --> OUT --> ADC (2 pF)

   bias (constant-gm with start-up) --> OTA, buffer
   sequencer (clk, rst_n, test_mode) --> ret, sel, sh, rd, tstep, valid, lane, test

Blocks
------

Every block is one hand-written SPICE subcircuit on the kit's 1.8 V devices. Every switch block contains its own driver, which turns the switch on slowly (at least 5 ns at the fast corner) and off quickly, so switches whose controls change on the same clock edge never overlap.

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Ports
     - Content
   * - OTA
     - ``spice/ota.spice``
     - vdd vss inp inn out ibias
     - folded cascode, low-Vt PMOS input quad, 20 uA tail, 2.5 uA cascodes, cascode gates set by replicas that track each cascode's Vdsat, diode clamps on the fold nodes
   * - capacitor array
     - ``spice/cap_array.spice``
     - sum out tbot
     - ten 350 fF cap_mim_m3_1 units for Cint, one for Ctest, top plates on sum
   * - reset switch
     - ``spice/reset_switch.spice``
     - vdd vss sum out ret
     - TG across Cint, and a clamp that holds out 0.22 to 0.33 V below VDD
   * - lane switch
     - ``spice/lane_switch.spice``
     - vdd vss in sum vpark sel
     - select TG (in to sum) and park TG (in to vpark), break-before-make
   * - integrator
     - ``spice/integrator.spice``
     - vdd vss in0..in3 vref vpark tbot out sel0..sel3 ret ibias
     - OTA, array, reset switch and four lane switches (the drawn core), with wire loads of 26 fF on sum and 8 fF on out for the wiring between the drawn leaves
   * - sample-and-hold
     - ``spice/sample_hold.spice``
     - vdd vss in bus sh rd
     - sample TG (1.25/0.35 NMOS, 11/0.75 PMOS) and read TG (1/0.35 NMOS, 4/1 PMOS) on low-Vt devices, 2 pF MIM hold
   * - buffer
     - ``spice/buffer.spice``
     - vdd vss inp out ibias
     - two-stage Miller follower, complementary low-Vt input pairs whose tail is steered by a current switch near 0.7 V, mirror gates filtered from ibias
   * - bias
     - ``spice/bias.spice``
     - vdd vss ib_ota ib_buf
     - constant-gm reference with start-up, res_high_po, two 10 uA sinks
   * - test injector
     - ``spice/test_injector.spice``
     - vdd vss vtest tbot tstep
     - changeover that ties Ctest's bottom plate to VTEST or VSS
   * - channel
     - ``spice/channel.spice``
     - vdd vss in0..in3 vref vpark vtest out ret sel0..sel3 sh0..sh3 rd0..rd3 tstep
     - the whole IP, with wire loads of 40 fF on OUT_INT, 40 fF on the bus, 30 fF on OUT and 10 fF on Ctest's bottom plate

The sample and read switches are low-Vt on both sides, because a standard PMOS leaves the middle of the range with almost no overdrive at 1.62 V and -40 C. A low-Vt PMOS has little margin when its source sits near VDD. At 1.62 V a full-scale hold, which reaches 1.31 V at the low capacitor corner, sits only 0.31 V below the gate of every open PMOS switch, so the PMOS devices are longer than the minimum (L = 0.75 um in the sample switch, L = 1 um in the read switch). The sample PMOS matters most while a lane is clamped, because the lane read in that slot has its hold on the bus and its open sample PMOS between the bus and OUT_INT, which the clamp holds at 1.36 to 1.40 V with a 1.62 V supply. With its source there, the drain at 0.4 V and the gate and well at 1.62 V, the 11/0.75 sample PMOS leaks 52 to 178 pA at fs, 95 C, against 307 to 1010 pA for a 5/0.5 device. With the source at 1.31 V, a full-scale hold, it leaks 12 pA at fs, 95 C and 5.3 pA at ff, 95 C, against 68 and 20 pA.

The sample switch is wide for the sake of the CTIA loop. In cycle 15 the lane is deselected, the feedback factor is close to one, and the hold is most of the integrator's load. Above the corner of the switch resistance and the 2 pF hold, near 6 MHz, the hold branch looks like the switch resistance alone. With the hold cut off, the OTA drives little more than wiring and the loop crosses over near 20 MHz among the OTA's fold and mirror poles (19.5 degrees of margin at ss, 1.62 V, -40 C with low R and C). The switch resistance then loads the output at the crossover, which lowers the crossover and adds phase lead, and a lower resistance does more of both. The switch is most resistive near 0.85 V, where its NMOS and PMOS conduct about equally. At 1.25/0.35 and 11/0.75 it stays near 12 kOhm there at ss, 1.62 V, -40 C, against 30 kOhm at 0.5/0.35 and 2/0.5; the 11/0.75 PMOS conducts 45 uS there, 13% more than a 5/0.5 one, which pays for most of its larger junctions. The lane's hold is already on the output while the reset slews it, since sh[k] is high from cycle 0, so a lower switch resistance adds nothing for the reset to drive, unlike a capacitor on OUT_INT. The loop testbench takes the sample state at 0.5, 0.8, 0.85, 0.9, 0.95 and 1.2 V.

The sequencer (``rtl/sequencer.sv``) runs from the 2 MHz bench clock. The benches run it inside ngspice through d_cosim with Icarus, and its outputs reach the switch drivers through bridges with 1 ns edges and 2 kOhm series resistors.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - clk, rst_n
     - in
     - 2 MHz clock, asynchronous reset with a two-flop synchronous release
   * - test_mode
     - in
     - passed through two flops and taken at cycle 15 for the next slot
   * - ret
     - out
     - integrator reset
   * - sel[3:0], sh[3:0], rd[3:0]
     - out
     - lane select, sample (track while high), read
   * - tstep
     - out
     - test injector high (Ctest bottom plate on VTEST)
   * - valid, lane[1:0], test
     - out
     - the held output is settled, which lane it carries, and whether that lane was integrated in test mode

Reset drives ret and every sh line high and every other output low, so every hold tracks the reset level of the integrator. A hold that was never sampled would otherwise sit at whatever voltage power-up left on it, which can lie below VSS, and its off read switch would then leak into the bus while another lane is read. valid stays low for a lane until that lane has been sampled since reset.

Timing
------

A slot is 16 cycles of 500 ns and belongs to lane k. Four slots make a 32 us frame.

.. list-table::
   :header-rows: 1

   * - Cycle
     - ret
     - sel[k]
     - sh[k]
     - rd[k-1]
     - rd[k]
     - tstep (test mode)
     - valid (lane k-1)
   * - 0
     - 1
     - 1
     - 1
     - 1
     - 0
     - 1
     - 0
   * - 1
     - 0
     - 1
     - 1
     - 1
     - 0
     - 1
     - 0
   * - 2
     - 0
     - 1
     - 1
     - 1
     - 0
     - 0
     - 0
   * - 3 to 12
     - 0
     - 1
     - 1
     - 1
     - 0
     - 0
     - 1
   * - 13, 14
     - 0
     - 1
     - 1
     - 0
     - 1
     - 0
     - 0
   * - 15
     - 0
     - 0
     - 1
     - 0
     - 1
     - 0
     - 0

Integration runs from the fall of ret to the fall of sel[k], exactly 14 cycles. The lane is selected during reset, so whatever charge its photodiode gathered while switching is absorbed by the reset. The hold is reset through sh[k] while the integrator is reset, and the sample is taken when sh[k] opens at the end of cycle 15, before ret closes again. The read of lane k starts at cycle 13 of its own slot, while the integrator output is still rising, so the buffer has 1.5 us to follow it before the sample, and the last 0.5 us of that is flat. valid covers cycles 3 to 12 of the next slot. In test mode Ctest's bottom plate moves to VTEST under reset and steps down to VSS one cycle into the integration, which raises the output by Ctest·VTEST/Cint (0.1 V for VTEST = 1.0 V).

The read was first placed at cycle 15, half a cycle before the sample. A buffer still slewing from the previous lane then rebalances its input pair after the hold has opened, and the gate charge of its large input devices moves the floating hold. In the steps testbench at typical on the schematic, with the read at cycle 15, the first reading after reset followed a bus left at 0.79 V by power-up and came out 2.0 mV above the later dark readings.

The buffer's idle NMOS pair has its source held by a bleed of about 0.5 uA. Without it that node drifted for several microseconds after the tail current was steered to the PMOS pair, and dragged the held bus through the gate capacitance of the input devices.

Headroom and overload
---------------------

At 1.62 V and 95 C the output of the OTA must still reach 1.32 V, which leaves 0.30 V for the two PMOS devices of the output stack. Each cascode gate of the OTA is therefore set by a copy of its cascode standing on a short device in triode, so the mirror device under each cascode is held just above its own Vdsat at every corner and temperature. The cascodes carry 2.5 uA so that the stack stays near weak inversion. Since the fold sinks then carry less than the whole tail, a fold node can rise far enough to cut off its cascode when the reset closes on a high output, and a diode-connected NMOS on each fold node limits it near 0.7 V.

A lane far above full scale would drive the integrator output into VDD, where the low-Vt PMOS switches of the other holds and of the read bus conduct, and the summing node would fall below VSS. The reset switch block therefore contains a clamp. A sense PMOS on the output is compared with a replica diode one low-Vt PMOS drop below VDD, and above that level the comparison opens a low-Vt NMOS from the output to the summing node, which takes the excess photocurrent and keeps the summing node at VREF. The clamp carries 4 uA at 1.36 to 1.40 V with a 1.62 V supply (0.22 to 0.26 V below VDD), above the 1.32 V that the range needs there, and at up to 1.65 V with 1.98 V. Its NMOS gate sits at VSS below that level, so it leaks less than 5 pA into the summing node. The sense PMOS begins to draw current from the output some 70 mV below the clamp level (about 90 nA at 1.28 V at slow), which the OTA supplies.

Layout
------

The integrator core (OTA, capacitor array, reset switch and lane switches) is drawn by ``layout/core.py`` with the klayout module. Each leaf is a cell of its own with its ports labelled on metal, and the core places them with straight wires. The array is 5 by 5 units of 13.08 um with Ctest in the centre, the ten Cint units point-symmetric about it and dummies with both plates on out elsewhere. Top plates join the summing node on metal 4, kept off the bottom plates, and bottom plates leave on metal 3. The OTA input pair is placed as a common centroid along one row between dummies. The channel is simulated with the four leaves extracted (capacitance only), and the wiring between them is carried by the integrator's wire loads, set at 0.1 fF/um from the route lengths that the script prints (264 um on sum, 75 um on out).

Real-number model
-----------------

``model/channel_model.sv`` is a real-number SystemVerilog model of the channel. It runs under the sequencer RTL in Icarus with the lane currents and VTEST as real inputs and the held output as a real output, and it advances in 5 ns steps. Its equations are those of the circuit:

* While ret is high, the integrator output sits at the reset level. When ret falls it moves to the start level, which carries the reset switch's pedestal.
* Charge Q taken from the summing node raises the output by Q / (Cint (1 + (1 + Csum/Cint) / A(v))), where A(v) is the OTA's open-loop gain at the present output level and Csum is the photodiode, Ctest and wiring on the summing node. The selected lane's photocurrent is integrated this way, and in test mode the charge Ctest·VTEST arrives when tstep falls.
* When sel falls, the lane's current keeps flowing for a short extra window (the switch drivers' delays, which may be negative) and the select pedestal is added. The output is limited at the clamp level.
* A hold follows the integrator output while its sh line is high. When sh falls it keeps that level plus a pedestal that is linear in the level, and then drifts at the droop rate.
* The read bus takes the level of the hold whose rd line is high. The buffer adds its offset, its gain error about 0.4 V and a hand-over step that follows a logistic curve around the hand-over voltage, and reaches that value with a first-order time constant.

The parameters are written to a file of name and value pairs by ``model/fit.py`` from block runs made at the same corner, through the netlist that signoff supplies, so the drawn leaves are simulated extracted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - A(v), 0.2 to 1.5 V in 50 mV steps
     - ``benches/ota.sp``, the OTA in its DC servo
   * - Cint, Ctest
     - ``benches/model_capacitors.sp``, the capacitor array at 100 kHz
   * - Csum
     - 1 pF photodiode plus Ctest plus the 26 fF summing-node wire load
   * - reset and start levels, extra window, select pedestal, clamp level, hold pedestal and slope, droop, buffer time constant
     - ``benches/model_slot.sp``, one slot of lane 0 at 0, 200 nA, 400 nA and 2 uA on fixed control waveforms, read at inner nodes
   * - buffer offset, gain, hand-over voltage, width and step
     - ``benches/buffer_dc.sp``, the buffer's DC transfer
   * - held-output noise, for the dynamic range
     - ``benches/noise.sp``

The extra window is fitted so that the one-slot run at 400 nA is matched, so it also takes up any difference between the capacitor's value at 100 kHz and its charge over the full swing. The model bench (``model/bench.py``) then runs the transistor channel on the stimulus of ``benches/steps.sp`` (a dark frame, then 100, 200, 300 and 400 nA on lanes 0 to 3) and the model on the same stimulus, and reports the worst difference between their held readings. It also sweeps one lane after another on the model from dark to 800 nA in 8 nA steps and reports the linear swing over the held-output noise as the dynamic range.
