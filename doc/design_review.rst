Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. A second reading of the plan added the read-timing case. The changes made during the first build (read at cycle 13, holds tracking in reset, a bleed on the buffer's idle pair, low-Vt PMOS devices in the OTA, and standard PMOS devices in the sample and read switches, since withdrawn) were reviewed again in the same way, by hand calculation and small scratch simulations, and gave the last two cases. Each row gives the case that failed, its severity, what was changed and the run that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - A read bus reset to VREF and then shared with the 2 pF hold loses 0.75 to 2% of every held step to 15 to 40 fF of bus capacitance, so the test gain fails at every corner.
     - serious
     - The bus joins the hold while the integrator output still drives it, and it is never reset.
     - ``testmode`` at every corner and in the 16-sample mismatch run, and ``ctia_loop`` with the real bus and buffer on the integrator output in the read and sample states. The bus of the netlist carries about 0.8 pF, nearly all of it the buffer's input devices, which the loop and the readout testbenches see as built.
   * - Low-Vt input pairs hand over near 0.45 V at the fast corner, between the dark and test levels, and a 5 to 7 mV offset step sigma enters the 100 mV test step and the INL.
     - serious
     - A current switch in the buffer places the hand-over between 0.6 and 0.8 V, and the input devices are sized for an offset step sigma of 1 mV.
     - ``buffer_dc`` at every corner (row ``buffer_handover``), ``test_gain_mismatch``.
   * - Parked photodiodes drawn from VREF through 1 kOhm move every other lane's reset level by 0.4 mV per full-scale lane, up to 4 mV for a lane at 4 uA.
     - serious
     - A separate VPARK pin carries the parked current, and VREF feeds only the OTA's gate.
     - ``readout`` with the other lanes dark and then at full scale, ``overload`` with one lane at 4 uA (row ``overload_residue``).
   * - Matching of Ctest to Cint was taken from the older model at 0.22% sigma, against 0.037% in the combined models that are simulated.
     - moderate
     - The test-mode budget carries 0.44%, and the total stays at 0.82%.
     - ``test_gain_mismatch`` with 16 samples.
   * - A hold reset to 0.4 V meeting an output at 1.2 V pulls the summing node near -0.1 V, where the off switches conduct at 95 C.
     - moderate
     - The hold tracks the integrator output through its own slot and is reset with the integrator, so the sample has no step.
     - ``linearity`` at the fast corner.
   * - valid rose on a lane that had only been reset, readings carried no mode, and rst_n and test_mode were not synchronised.
     - moderate
     - valid is gated per lane until it has been sampled, a test flag travels with the lane number, and both inputs pass two flops.
     - The sequencer testbench in Icarus (``make logic``).
   * - At slow with high capacitance the 0.8 V swing rests on points near 1.28 V, and at the fast, hot, low-supply crossing 400 nA reaches 1.32 V.
     - moderate
     - The OTA is designed linear to 1.32 V at 1.62 V, ss, -40 C, and the linearity sweep is dense near the top and interpolated.
     - ``linearity`` at the slow corner (row ``swing``).
   * - The noise budget missed the OTA noise frozen at the opening of reset and the photodiode charge taken at deselect.
     - moderate
     - The budget has both terms and adds to 138 uV.
     - ``noise``, which prints each term.
   * - A standard TG at 1.62 V and -40 C has about 0.1 V of overdrive near 0.9 V.
     - moderate
     - The sample and read switches use low-Vt devices.
     - On-resistance sweep of the sample-and-hold at the slow corner.
   * - Every bench needs 10 us of start-up and one slot past its last frame, and a mismatch row at three corners would triple the cost.
     - moderate
     - ``test_gain_mismatch`` runs at typical only, and the cost of a channel frame is measured.
     - CPU time of each bench and of ``signoff run``, in the run record.
   * - The settle window overlapped the sample, the INL budget lacked the buffer's gain variation, and the noise total was mis-added.
     - minor
     - valid ends one cycle before the next read starts, and the budgets were corrected.
     - ``readout`` (row ``settle``).
   * - The bus joins at the last cycle of a slot and the sample opens 0.5 us later. A buffer still slewing from a 1.2 V lane to a 0.4 V lane leaves its input pair unbalanced, and its gate charge moves the floating hold when it rebalances.
     - moderate
     - The read starts at cycle 13, so the buffer follows the last microsecond of the ramp and a flat half cycle before the sample, and valid ends at cycle 12. With the read at cycle 15 the first reading after reset came out 2.0 mV high at typical.
     - ``readout`` at every corner: rows ``residue``, ``settle`` and ``read_history`` (a full-scale lane read after a dark lane and after a full-scale lane).
   * - Standard PMOS devices in the sample and read switches leave both devices nearly off from 0.85 to 1.08 V at 1.62 V, ss, -40 C (about 1 MOhm·um at 0.95 V against 30 kOhm·um with two low-Vt devices), and a hold ramping to 0.97 V ends 9 mV short for 3/6 um switches.
     - serious
     - The standard PMOS devices were withdrawn before the review ended, because the linearity testbench at slow showed the same failure (7.8% INL). Both switches are low-Vt again.
     - ``linearity`` and ``readout`` at slow (rows ``inl``, ``swing``, ``read_history``).
   * - A lane far above full scale drives OUT_INT within 0.1 V of VDD, where low-Vt PMOS switches leak 0.2 to 2.3 uA at ff and 95 C into the other holds, and the lane's own hold at 1.9 V leaks into the bus through its off read switch for the rest of the frame.
     - serious
     - The reset switch block contains an output clamp from the output to the summing node. It was first a sense PMOS against a 540 nA sink driving an NMOS, which held OUT_INT 0.22 to 0.33 V below VDD and missed the row at slow by 0.035 mV. It is now a sense PMOS against a 25 nA threshold with a gain of about 400 behind it (see the review of the output clamp and the quieter buffer below).
     - ``overload`` at every corner and at 1.62 V, 95 C on the slow and fast processes (rows ``overload_residue`` and ``overload_residue_hot_low_supply``).

Review of the corners and the drawn core
----------------------------------------

The channel's block testbenches were run at the crossings that the three corners never visit, and the changes made for them were reviewed by a reviewer given only the specification and the changed plan. The crossing runs are recorded in the run record.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - At ff, 1.62 V, 95 C the OTA's lowest gain over 0.4 to 1.2 V was 42.4 dB (31.7 dB at 1.32 V), and 51.2 dB at ss, 1.62 V, 95 C. The PMOS cascode gates came from a strongly inverted diode whose Vsg rises with temperature, leaving the output cascode 0.08 V of Vds at 1.2 V out.
     - serious
     - Each cascode gate is set by a copy of its cascode over a triode device, every PMOS source is one 5/1 unit, and the cascodes carry 2.5 uA. The gain is now at least 64 dB over 0.4 to 1.2 V at every corner and crossing.
     - ``ota`` at every corner (row ``ota_gain``) and at 1.62 V, 95 C on the slow and fast processes (row ``ota_gain_hot_low_supply``), and the crossing table.
   * - With 2.5 uA cascodes a fold node rose far enough at the start of a reset to cut off its cascode, and at slow a full-scale lane read after a full-scale lane came out 5.1 mV high.
     - serious
     - A diode-connected NMOS on each fold node limits it near 0.7 V.
     - ``readout`` at every corner (row ``read_history``).
   * - At ff, 1.62 V, 95 C a full-scale hold at 1.31 V is 0.31 V from the gate of every open low-Vt PMOS switch, which leaked 0.21 nA/um at L = 0.35 um. The held output fell 1.9 mV during its read (settle 6.1 us), and the droop over 32 us was 0.56 mV.
     - serious
     - The read PMOS is 4/1 and the sample PMOS 2/0.5, where the leakage is 0.7 and 19 pA/um.
     - ``readout`` and ``droop`` at 1.62 V, 95 C on the slow and fast processes (rows ``settle_hot_low_supply``, ``residue_hot_low_supply``, ``read_history_hot_low_supply``, ``droop_hot_low_supply``).
   * - The noise estimate of 178 uV rms left 22 uV to the limit and missed the 159 uV that 74 dB needs. The bias block reached the output through the buffer's PMOS mirrors (45 uV).
     - moderate
     - The buffer's mirror gates are filtered from ibias, its Miller capacitor and tail current are larger, and the OTA has fewer and less conductive fold sinks.
     - ``noise`` at typical, with each term printed and the device contributors in the run record.
   * - The CTIA loop testbench loaded the OTA with a bare 2 pF capacitor and kept its own copy of the integrator, so a clamp or new wire loads would not reach the stability row.
     - moderate
     - The loop testbench carries the four sample-and-holds, the bus, the buffer and the ADC load in reset, integrate, read and sample states, and a unit test fails when its copy of the integrator differs from the integrator's netlist.
     - ``ctia_loop`` at every corner (row ``ctia_stability``), ``tests/test_ctia_loop.py``.
   * - A stretch row held the read bus to 40 fF, which the design misses twentyfold on purpose, one deck fed no row and another was run by nothing.
     - minor
     - The row and the bus capacitance testbench were removed, since no result depends on the bus beyond what the loop and readout testbenches simulate. The two decks were deleted.
     - None needed.
   * - The plan gave the clamp as acting 0.22 to 0.33 V below VDD, which at 1.62 V would be 1.29 V, below the 1.32 V of full scale with low capacitance.
     - serious
     - The 0.33 V figure belongs to the 1.98 V supply. At 1.62 V the clamp carries 4 uA at 1.36 to 1.40 V over the process and temperature corners, and the plan now says so. At ff, 1.62 V, 95 C with low capacitance the held output is linear to 1.344 V (INL 0.014% FS, linear swing 0.93 V).
     - ``linearity`` at fast with 1.62 V and 95 C, run outside CI and recorded in the run record.
   * - At fs, 1.62 V, 95 C the low-Vt PMOS leaks 116 pA/um at L = 0.5 um against 19 pA/um at ff, so a sample PMOS of that length could use up the 31 pA that the droop stretch row allows with a hold at 1.32 V.
     - moderate (stretch row)
     - The sample PMOS is now 11/0.75, which leaks 12 pA with its source at 1.31 V at fs, 95 C (5/0.5 leaked 68 pA), as recorded in the design-failure note on sample PMOS leakage beside a clamped lane. The droop testbench holds 1.2 V, and at fs, 1.62 V, 95 C it shows 0.077 mV over 32 us.
     - ``droop`` and ``overload`` at fs with 1.62 V and 95 C (``make crossings``, outside CI).
   * - The clamp's loop stability while it conducts, and the start-up of the buffer's filtered bias line, are not given in the plan.
     - not shown
     - The overload testbench runs the clamp into conduction at every corner and at both hot low-supply crossings and recovers within the next slot. The start-up testbench covers the bias alone, not the buffer's filter.
     - ``overload`` (rows ``overload_residue`` and ``overload_residue_hot_low_supply``).
   * - At ss, 1.62 V, -40 C with low R and C the CTIA loop in the sample state (cycle 15) has 44.4 degrees of phase margin. The hold's 2 pF sits behind about 30 kOhm of sample switch, so above a few MHz the OTA drives little more than wiring, and the loop crosses over near 19 MHz.
     - serious
     - The sample switch is 1.25/0.35 NMOS and 5/0.5 PMOS, near 12 kOhm at 0.85 V, so the hold loads the OTA up to the crossover: 67.7 degrees at that crossing and 71.0 at slow. With the later 11/0.75 PMOS the figures are 65.7 and 71.1 degrees. Three added loads were tried first and are recorded in the design-failure note on the sample-state margin.
     - ``ctia_loop`` at every corner (row ``ctia_stability``) and at the crossings (``make crossings``).
   * - The loop testbench took the sample state at 0.8 V alone, but the sample switch is most resistive near 0.85 V. There the old switch gave 56.2 degrees at slow, which the row reported as 62.0.
     - serious
     - The testbench takes the sample state at 0.5, 0.8, 0.85 and 1.2 V, and the row holds the lowest.
     - ``ctia_loop`` at every corner (row ``ctia_stability``).

Model, logic and planted faults
-------------------------------

The real-number model, the sequencer's self-checking testbench and the planted faults were checked against concrete cases, each run in a scratch copy of the project and listed with the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - In a sequencer whose tstep rose at the fall of ret and fell at cycle 3 (a step taken from the present cycle rather than the next), the model still gave the full test step, because it injected charge only when tstep fell. The transistor testmode testbench at tt gave a step of -0.005 mV, an error of -100%.
     - serious
     - The model also takes Ctest·VTEST off the summing node when tstep rises outside reset. The testbench's slot-table check caught the same sequencer (375 failures) before the fix.
     - ``logic`` (rows ``logic_failures``, ``logic_checks``).
   * - A misspelled park net on lane 0 (``tests/faults/park_unconnected.patch``) leaves its photodiode floating while other lanes integrate. In the model bench at tt its 100 nA reached the summing node through the off select switch, and lanes 2 and 3 read 204 and 205 mV high against the model.
     - planted fault
     - None needed. The model has no path for it, so the agreement row fails.
     - ``model`` under the fault ``park_unconnected`` (row ``model_agreement``, 207.97 mV against 3 mV at tt in the fault check of the CI run).
   * - One Cint unit left off both the schematic and the layout (``tests/faults/cint_unit_missing.patch``) keeps DRC and LVS clean and raises the gain by 11%.
     - planted fault
     - None needed.
     - ``steps`` under the fault ``cint_unit_missing`` (row ``main_typical``).
   * - The top plate of one Cint unit left off the summing node in the layout (``tests/faults/cint_top_plate_open.patch``).
     - planted fault
     - None needed.
     - LVS in ``signoff run signoff/core.toml`` under the fault ``cint_top_plate_open``.
   * - STEP_END of 0 rather than 1 (``tests/faults/test_step_in_reset.patch``) makes tstep fall on the same clock edge as ret, at the end of the reset cycle, so the test step has no margin from the reset opening. In the transistor testmode testbench at tt the step still counted (error -0.064%), so the held value cannot show it.
     - planted fault
     - None needed. The testbench checks tstep against its own slot table every cycle (188 failures in a scratch copy and in the fault check of the CI run).
     - ``logic`` under the fault ``test_step_in_reset`` (row ``logic_failures``).
   * - With the cycle checks turned off, the held-value check alone was tried on a missing test step, a swapped lane order, a read of the previous lane, swapped lane-tag bits and a select one cycle short. Each failed the testbench (1734 to 3416 failures).
     - checked
     - None needed.
     - ``logic``, with the check tolerance of 10 uV on the nominal model.
   * - Reset test mutants: lane left out of reset gave 25 unknown outputs, and test_mode loaded into its synchroniser during reset gave 234.
     - checked
     - None needed.
     - ``logic`` (row ``logic_reset``).

Review of the wider sample switch
---------------------------------

The wider sample switch and the loop testbench's added levels were reviewed by a reviewer given only the specification and the changed plan, working by hand and with small simulations of the switch devices alone.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - The plan said that the hold stays on the output up to the crossover. At ss, 1.62 V, -40 C and 0.86 V the new switch is 13.1 kOhm, so the hold branch turns resistive above 5.8 MHz, below the crossover. The margin comes from the switch resistance loading the output at the crossover, and from the lead it gives.
     - moderate
     - The plan now gives that mechanism. The loop testbench was also run in a scratch copy with the sample state at 0.82 to 0.88 V in 10 mV steps at ss, 1.62 V, -40 C with low R and C. The lowest margin was 67.6 degrees at 0.86 V, against 67.7 degrees at the testbench's 0.85 V, and at sf the sample state gave at least 91 degrees from 0.8 to 0.95 V. A case with the switch held open, proposed as a lower bound, was not added, since that state never occurs.
     - ``ctia_loop`` at every corner (row ``ctia_stability``) and at the crossings, now with the sample state at 0.5, 0.8, 0.85, 0.9, 0.95 and 1.2 V.
   * - The plan gave the full-scale hold as 0.31 V below VDD at 1.62 V and the PMOS leakage per um, which for a 5 um device reads as 95 pA, three times what the droop stretch row allows.
     - minor
     - The plan now says that 1.31 V is the full-scale hold at the low capacitor corner. The droop testbench holds 1.2 V and gives 0.091 mV at ff, 1.62 V, 95 C and 0.108 mV at fs, 1.62 V, 95 C.
     - ``droop`` (stretch rows ``droop`` and ``droop_hot_low_supply``).
   * - The sample switch's gate load rises from about 10 fF to 25 fF, and its driver must still open it well before the reset switch turns on.
     - not shown
     - The driver's last stages are 1/0.15 inverters, and the channel testbenches simulate the sample instant at every corner with the driver as drawn in the schematic.
     - ``readout``, ``linearity`` and ``testmode`` at every corner.
   * - At fs, 1.62 V, 95 C the overload testbench gave 1.17 mV against 1 mV. The dark reading of lane 3 is taken while lane 0 is already clamped, and the open 5/0.5 sample PMOS of lane 3's hold leaks from OUT_INT into the hold on the bus.
     - moderate
     - The sample PMOS is now 11/0.75, and the case gives 0.409 mV, as recorded in the design-failure note on sample PMOS leakage beside a clamped lane.
     - ``overload`` at fs with 1.62 V and 95 C (``make crossings``, outside CI).

Cases worked in the same review without a failure: the charge injection and feedthrough of the wider switch from 0.4 to 1.4 V over nine combinations of process, supply and temperature (worst at fs, 1.98 V, 95 C, from -0.89 mV at dark to +3.23 mV at full scale, a gain error of 0.51% and at most 0.82 mV of nonlinearity against 4 mV), the reset-state margin, residue and read history, settling within 2 us, the kT/C of the hold (about 75 uV rms), and the 17 fF that the three open switches add to the integrator output.

Review of the longer sample PMOS
--------------------------------

The change of the sample PMOS from 5/0.5 to 11/0.75 was reviewed by a reviewer given only the specification, the changed plan and the changed block, working with 29 small simulations of the switch devices, their driver and an ideal 2 pF hold over the five process corners, 1.62 and 1.98 V and -40 to 95 C.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - The larger PMOS turns off after the NMOS, so more of its channel charge stays on the hold, and the step rises steeply above about 0.7 V. At ff, 1.62 V, -40 C the switch alone gives 2.80 mV of endpoint nonlinearity over 0.4 to 1.2 V (0.84 mV for 5/0.5), 3.1 mV with a 5 kOhm, 0.4 pF source, against the 4 mV that 0.5% FS allows.
     - moderate
     - None needed. The whole channel at that crossing gives INL 0.096% FS, and 0.055% at fs, 1.62 V, 95 C, as the linearity testbench measures it.
     - ``linearity`` at ff, 1.62 V, -40 C and at fs, 1.62 V, 95 C (``signoff sim``, outside CI), and at every corner in CI (row ``inl``).
   * - A straight line fitted to the hold step at 0.4, 0.8 and 1.2 V misses the step at 0.6 and 1.0 V by up to 1.87 mV (0.55 mV before), 62% of the 3 mV that the model's agreement allows.
     - moderate
     - None yet. The model bench at ff, 1.62 V, -40 C gives an agreement of 1.64 mV.
     - ``model`` at every corner (row ``model_agreement``) and at ff, 1.62 V, -40 C (``signoff sim``, outside CI).
   * - The leakage figures in the changed plan were taken with the source at 1.31 V, the full-scale hold, while a clamped OUT_INT sits at 1.36 to 1.40 V with 1.62 V. There the 11/0.75 device leaks 52 to 178 pA at fs, 95 C (5/0.5 307 to 1010 pA), and 209 pA at 1.98 V with OUT_INT 0.22 V below VDD.
     - minor
     - The plan now gives the leakage at the clamp level as well. The overload testbench gives 0.409 mV at fs, 1.62 V, 95 C and 0.079 mV at fs, 1.98 V, 95 C.
     - ``overload`` at fs with 1.62 V and with 1.98 V at 95 C (``make crossings`` and ``signoff sim``, outside CI).
   * - The switch is 13.2 kOhm at ss, 1.62 V, -40 C and 0.85 V, 10% above the plan's 12 kOhm, and each idle lane's switch puts 4.4 to 7.0 fF on OUT_INT (2.5 to 3.6 fF before). The reviewer could not check the loop margin without the OTA.
     - not shown
     - The loop testbench carries all four sample-and-holds, the bus and the buffer. It gives 65.7 degrees at ss, 1.62 V, -40 C with low R and C, and no lower margin from 0.8 to 0.9 V in 10 mV steps.
     - ``ctia_loop`` at every corner (row ``ctia_stability``) and at the crossings.

Cases worked in the same review without a failure: tracking at the sample instant (13.2 kOhm at most over 0.4 to 1.31 V, a 27 ns time constant against 0.5 us), the droop of a full-scale hold toward OUT_INT at 0.4 V (15.9 pA at fs, 1.62 V, 95 C with the hold at 1.32 V, or 0.25 mV over 32 us, where the 5/0.5 device gave 1.55 mV), the driver's added gate load (the PMOS is off 1.8 to 2.9 ns after sh falls, 0.2 to 0.4 ns later than before), the test-mode step error (at most 0.35% for a 0.1 V step), and the junction leakage of a dark hold (+1.4 pA through the PMOS against -1.6 pA through the NMOS).

Review of the completed specification
-------------------------------------

The channel with its drawn core, model, sequencer flow and datasheet was run again on a clean clone and its benches were run at ten corners and crossings. The findings that concern the rows as measured are below. Figures marked CI come from the whole CI run recorded in the run record, the others from ``signoff sim`` and ``make crossings`` on commit 0d05684 (core extracted, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - The OTA gain row benched the bare OTA. With the reset switch's clamp on out and sum, as in the integrator, the gain at 1.2 V was 49.7 dB at slow and 45.1 to 46.1 dB at 1.62 V and 95 C on every process.
     - serious
     - ``benches/ota.sp`` now runs the whole channel in the integrate state and drives the summing node inside the integrator, and ``benches/core_ota.sp`` runs the drawn core the same way. The clamp's sense PMOS is compared with 25 nA instead of 540 nA, with the gain placed behind the comparison (design-failure note on the output clamp). The lowest gain is 63.3 dB at slow, 63.2 dB at ff, 1.62 V, 95 C, 62.5 dB at sf, 1.62 V, -40 C and 64.0 dB at fs, 1.62 V, 95 C.
     - ``ota`` at every corner and at 1.62 V, 95 C (rows ``ota_gain`` and ``ota_gain_hot_low_supply``), ``core_ota`` (core configuration), ``ota`` in ``make crossings``.
   * - The clamp's loop while it conducts had never been run.
     - moderate
     - ``ctia_loop`` now also breaks the loop with a lane at 4 uA and the clamp setting the operating point. The margin is 35 degrees at slow and 0.6 degrees at ss, 1.98 V, -40 C, below the 60 degrees of the other loops. In the overload runs that were plotted (slow and fs, 1.62 V, 95 C, on the schematic of the reset switch), out rang for about 1 us after the clamp took hold and then stayed at the clamp level. It stands in ``signoff/pending`` with the attempts made.
     - ``ctia_loop`` at every corner (figure ``pm_overload_deg``) and in ``make crossings``.
   * - The noise testbench took the sample state at OUT, after the buffer's band, and left out the hold's frozen noise, so the row reported 143 uV where the terms add to 175 to 179 uV.
     - serious
     - ``benches/noise.sp`` takes the noise frozen on the hold in cycle 15 and the buffer's read noise on a quiet 2 pF hold, each from 1 Hz to 10 GHz at 0.4, 0.8 and 1.2 V, with kT from the run's temperature and Cint and Cin measured in the run. The buffer was made quieter. The estimate is 172.8 uV at tt (CI) against 200 uV. The aim of 150 uV is not met and stands in ``signoff/pending``.
     - ``noise`` at tt (row ``noise``), and the model's ``dynamic_range`` that uses it.
   * - The linearity testbench chose its points by held value, so at fast only five points lay between 0.54 and 1.17 V, and the swing at slow was the last stimulus point.
     - moderate
     - The currents come from the Cint measured in the same run, 20 points from dark to 0.15 V below VDD, dense at both ends, the fit by current, and the swing edge interpolated between the last point inside and the first outside.
     - ``linearity`` at every corner (rows ``inl`` and ``swing``), ``tests/test_linearity.py``.
   * - sf and fs at 1.62 V at both temperature ends were not among the crossings.
     - moderate
     - ``make crossings`` now runs them. With the new clamp the overload case at ss, 1.98 V, -40 C, which missed by 0.38 mV, gives 0.67 mV.
     - ``make crossings`` (run record).
   * - The review's open items named no run: the clamp's loop while it conducts, the start-up of the buffer's filtered bias lines and the sample driver's gate-load timing.
     - moderate
     - The clamp's loop is above. The sample switch is off 1.0 to 1.7 ns after sh falls, and the reset switch's gates pass half the supply 6.5 to 12.4 ns after ret rises on the same edge, a gap of at least 5.4 ns at ss, 1.98 V, -40 C (``benches/switch_timing.sp`` on the schematic at the three corners and six crossings). The buffer's filtered lines are covered by the first dark frame of ``steps``, which reads the same level as the later dark frames (run record).
     - ``switch_timing`` in ``make crossings``, ``steps`` at every corner.

Review of the output clamp and the quieter buffer
-------------------------------------------------

The new output clamp and the buffer's degenerated fold sinks and filtered gates were reviewed by a reviewer given only the specification and the changed plan, working with ``signoff sim`` of the project's testbenches and of small decks of its own (core extracted, other blocks schematic, commit 0d05684).

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - With a lane at 4 uA the clamp's loop has 0.58 degrees of margin at ss, 1.98 V, -40 C (crossover 2.76 MHz), 5.1 degrees at sf and 19.3 degrees at tt at the same supply and temperature. In the channel transient at ss, 1.98 V, -40 C out overshoots to 1.89 V and rings at about 2 MHz for the whole slot, the bus joining at cycle 13 restarts the ringing, the clamped lane is held at 1.32 V instead of about 1.69 V, and the summing node falls to -0.12 V when ret closes after the clamped slot. The overload residue there is 0.67 mV all the same.
     - serious
     - Not fixed. A capacitor on the comparison node lowered the margin further, and a lower clamp gain raises the clamp level and the next lane's error at slow (design-failure note on the output clamp). A dominant pole slow enough to hand the loop back to Cint would let out overshoot at the onset of every overload. The margin stands in ``signoff/pending`` with these figures, and no row holds it.
     - ``ctia_loop`` at ss, sf and tt with 1.98 V and -40 C (figure ``pm_overload_deg``), ``overload`` at ss, 1.98 V, -40 C (``make crossings``).
   * - The clamp current comes from out, so it stops at what the OTA's output stack can source near the clamp level. In a DC sweep of the lane current at slow the summing node falls through 0.3 V at 5.75 uA (14 times full scale) and through 0 V at 7.26 uA, and at 20 uA it sits at -0.61 V while VPARK sources 12.5 uA through the off select switches. At ss, 1.62 V, 95 C the same points lie at 7.8 and 10.9 uA.
     - moderate
     - The plan now states that the clamp protects lanes up to about 14 times full scale at slow. A clamp fed from VDD was tried and oscillated (design-failure note on the output clamp). The overload testbench stays at ten times full scale.
     - the reviewer's DC sweep of the lane current (``signoff sim`` of a deck of its own, outside the project).

Cases worked in the same review without a failure: the main CTIA loop at 1.98 V and -40 C on ss, sf, tt and ff and at ss, 1.62 V, 27 C (64.5 to 71.2 degrees), the overload residue at ss, 1.98 V, -40 C (0.668 mV), the clamp level at 4 uA with 1.62 V (1.413 V at slow, 1.391 V at ss, 95 C), and the buffer's loop just above the hand-over at slow (75.1 to 75.8 degrees from 0.80 to 0.95 V), where the NMOS pair's source keeps its tail mirror saturated. The buffer's recovery and noise at the crossings, start-up with the clamp attached and the clamp at fs were not reviewed.

Review of the in-circuit figures
--------------------------------

The channel with the in-circuit OTA gain, the output clamp and the quieter buffer was run again on a clean clone, the overload testbench was run with the integrator output and summing node saved, and each lane's own reading above full scale was swept at the three corners and ten crossings. The findings and what answers them:

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - Fold-back above full scale. A brighter lane read lower than a dimmer one by 19 to 118 mV at every corner and crossing run: at tt 0.52 uA read 1.442 V and 0.64 uA 1.389 V, and at ff, 1.62 V, 95 C a lane at 4 uA read 1.212 V, below a lane at 0.36 uA. No row judged a lane's own reading.
     - serious
     - The clamp is replaced by an over-range comparator that stops the lane's integration and parks it until ret (design-failure note on the clamp's fold-back). Two project rows judge the largest fall between successive currents (at most 1 mV) and the margin of the readings from twice full scale up over the full-scale reading (at least 0.1 V).
     - ``overrange`` at tt, slow and fast and at ss and ff with 1.62 V and 95 C (rows overrange_fall, overrange_margin and their hot low-supply rows), and at the twelve crossings in ``make crossings``.
   * - Clamp relaxation. At slow with a lane at 1 uA the output relaxed between 1.32 and 1.51 V with a period near 1 us, and the clamp's loop had 35 degrees of margin at slow and 0.6 degrees at ss, 1.98 V, -40 C.
     - serious
     - Nothing regulates the stopped output, so that loop is gone. The CTIA loop testbench takes the stopped state, with the output 0.25 V below VDD and the OTA's output stack near triode, among its states.
     - ``ctia_loop`` (figure pm_stopped_deg within the row ctia_stability).
   * - Overloaded lane pulled down at the bus join: at slow the clamped output fell from 1.413 to 1.21 V when the bus joined, and the hold kept it.
     - moderate
     - A stopped lane draws no current from the output, so the OTA restores it after the join.
     - ``overrange`` at slow (rows above).
   * - Overload residue at fs, 1.62 V, 95 C, 2.31 mV against 1 mV.
     - moderate
     - Not met. The stopped level there is set by the margin that the low capacitor corner needs at ff with the same supply and temperature, and the low-Vt sample and read PMOS switches leak from it. Three attempts are recorded in the design-failure note on the over-range level, and the case stands in ``signoff/pending``.
     - ``overload`` at fs, 1.62 V, 95 C in ``make crossings``.
   * - Upward bend of the linearity points at slow above 1.2 V, with the cause not isolated.
     - moderate
     - It came from the drawn reset switch's clamp and its extracted wiring capacitance (design-failure note on the clamp's fold-back), and left with the clamp.
     - ``linearity`` at slow on the old core in five variants of the reset switch (in that note) and on the new core (rows inl and swing).

Review of the over-range comparator
-----------------------------------

The over-range comparator, the read in the middle of cycle 12 and the sample switch's dummies were reviewed by a reviewer given only the specification and the changed plan, working by hand and with single-device simulations of its own in ngspice on the kit's combined models. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - A lane at ten times full scale moves the dark lane read during its slot by 2 to 11 mV at fs, 1.62 V, 95 C and by 0.8 to 2.9 mV at ff at the same supply and temperature, for stopped levels of 1.445 to 1.49 V, through the open low-Vt sample PMOS of the read hold and the open read PMOS of the stopped hold. Within 1 mV at fs needs a stopped level of at most about 1.40 V. The stopped lane's own reading drifts by 5 to 10 mV during valid at fs.
     - serious
     - Met at ff, 1.62 V, 95 C, where the comparator now stops a lane at 4 uA at 1.461 V and the dark lane moves by 0.92 mV. At fs it is not met (5.48 mV, extracted, make crossings). A lower level hot would break the margin row at ff with low capacitance, whose full-scale reading is 1.31 V. T-switches for the sample and read PMOS devices, the reviewer's other remedy, were not made. The case stands in ``signoff/pending``, and the datasheet states the drift.
     - ``overload`` at ff, 1.62 V, 95 C (row overload_residue_hot_low_supply) and at fs, 1.62 V, 95 C in ``make crossings``.
   * - The plan's trip-level figures disagreed: the lift at fast is 0.156 V rather than the 0.13 V given for hot, and the reviewer took ff and ss at 1.62 V to carry nominal capacitance, under which a level near 1.37 V would meet the margin.
     - moderate
     - The plan now gives the level at each corner and at ss and ff with 1.62 V and 95 C from ``benches/overrange_dc.sp``. The project's fast corner, and the hot low-supply rows taken on it, use the low resistor and capacitor corner, where the margin needs about 1.42 V.
     - ``overrange_dc`` within the model bench at each corner, ``overrange`` at ff, 1.62 V, 95 C (margin 0.119 V).
   * - At ff, 1.62 V, 95 C the output settles 1.81 us after the read starts, later than the sample at 1.75 us, and the overload case had not been run there with the half-cycle read. The plan did not state the clock's duty cycle.
     - moderate
     - The overload testbench was run with the half-cycle read at ss and ff with 1.62 V and 95 C (0.08 and 0.92 mV) and at the crossings. The settling past the sample there is the sample step of the full-scale lane. The datasheet states that the half-cycle read assumes a 50% duty cycle.
     - ``overload`` and ``readout`` at the hot low-supply rows, ``make crossings``.
   * - A lane that crosses the level within one trip delay (18 to 29 ns) of the fall of sel is stopped at the level but not flagged.
     - minor
     - No change. Such a lane reads at the level, so an alarm set on the code sees it. The datasheet says so.
     - ``tb/channel_tb.sv``, which draws no lane within 100 ns of that edge.
   * - The stopped state is a loop through Cint with the OTA's output stack near triode, which the loop testbench did not take, and VREF now also drives the comparator's gate.
     - minor
     - The loop testbench takes the stopped state with the output 0.25 V below VDD (65.4, 69.7 and 62.0 degrees at tt, slow and fast, core extracted). The plan's sentence on VREF is corrected.
     - ``ctia_loop`` (row ctia_stability).
   * - An over-range reading drifts during valid at fs, 1.62 V, 95 C.
     - minor
     - Stated in the datasheet with the first case.
     - ``overrange`` at fs, 1.62 V, 95 C in ``make crossings``.

Cases worked in the same review without a failure: the latch at power-up and under reset, a trip right after reset and in cycle 15, the synchroniser's capture of trip, the half-cycle read's break-before-make, continuity of the held value between a lane that just trips and one that does not, the 0.1 V margin at the three corners, ss with low R and C at 1.62 V and -40 C, ff with high R and C at 1.98 V and 95 C, the fast corner, sf and tt at 1.62 V and 95 C, test mode and the order in which the dummies switch.

Review of the drawn channel and the model from block runs
---------------------------------------------------------

Two faults were found in the verification before the channel was drawn. The real-number model took its dark levels, hold pedestal, droop and buffer time constant from a run of the whole transistor channel at 0, 200 and 400 nA, and fitted a free integration-window term that made its 400 nA rise equal the channel's. The agreement row then compared the model with the same channel at currents that had been used to fit it, so a uniform gain error such as a wrong Cint was absorbed by the window term and still passed. Every parameter now comes from a block testbench (the architecture document, Real-number model), the window is the 14 cycles plus the measured turn-off delays of the select and reset switches, and the agreement adds a test-mode frame. The model bench also failed when the checkout's path held a capital letter, because ngspice lowercases the deck and the d_cosim path to the sequencer was lost. Its composed decks now name every file relative to the run folder (``model`` in ``signoff/channel.toml``, and a test in ``tests/test_model.py`` that composes a deck under a folder with capitals).

The drawn channel and the model were then reviewed by a reviewer given only the specification and the changed plan, working by hand. The coupling figures in the third column are read from the channel's extraction in the ``signoff run signoff/layout.toml`` on commit b271a82 (the layout has not changed since), a bus of about 2.1 pF and Cint of 3.5 pF.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covering run
   * - TSTEP, TRIP or RET running beside the floating read bus would kick a held reading by 0.86 mV for each fF of coupling, 0.86% of the 0.1 V test step.
     - serious
     - No change. The bus couples 0.11 fF to TSTEP, 0.16 fF to VTEST and nothing to TRIP or RET, since the test pins leave the injector on their own risers 6 to 7.5 um from the bus riser. A TSTEP edge moves the bus by about 0.09 mV.
     - ``testmode`` on the extracted channel at the three corners and in 16 mismatch samples (row test_gain, test_gain_mismatch).
   * - Ctest's bottom plate crossing the summing-node wiring would add 0.29% to the test step for each fF, and a test error judged against the extracted Ctest would hide it.
     - serious
     - No change. tbot leaves the array's lower edge and runs 12.4 um to the injector under the core, so it crosses no summing-node wiring at the top level. Its coupling to sum is 1.17 fF, of which 1.2 fF was already in the array alone. The test error is judged against the drawn 1:10 unit ratio.
     - ``testmode`` as above.
   * - No run would judge INL and swing on the drawn channel, and a stimulus in rising order would mix lane offsets into the INL.
     - serious
     - No change. The linearity testbench (12 currents over three frames, INL fitted on its own readings) runs on the extracted channel at every corner, and the swing row at slow.
     - ``linearity`` (rows inl, swing).
   * - The bus and OUT risers beside the array would step during integration and kick the summing node.
     - moderate
     - No change. The array's right column is five dummies with both plates on out, and the extracted summing node couples to neither the bus nor OUT.
     - ``readout`` on the extracted channel (row residue).
   * - A model built from blocks can still carry a uniform gain error inside the 3 mV window, because the top-level wiring is not in the array's Cint.
     - moderate
     - Partly met. The agreement bench prints each reading of model and transistors. At tt the model reads 0.5 to 0.9 mV below the drawn channel in every lane, and the rise from dark to 400 nA agrees within 0.1 mV (0.013%), so the difference is an offset per lane rather than gain. No gain-ratio figure with a limit of its own was added.
     - ``model`` at the three corners (row model_agreement).
   * - The hold pedestal is taken from a stiff source, while in the channel OUT_INT is driven by the OTA, and the droop depends on OUT_INT as well as on the held level.
     - moderate
     - Open. The pedestal table comes from ``benches/model_hold.sp`` and droop from ``benches/droop.sp``. The agreement at the three corners bounds the effect within full scale, but the hot low-supply crossings are not compared with the model.
     - ``model`` at the three corners.
   * - After a bright or stopped lane the reset has not finished, and a dark or test-mode slot starts high. The model's reset is ideal.
     - moderate
     - Open for test mode. A test-mode slot after a lane at about 1.1 V read 5.9 mV high at slow, and one after 1.03 V read 1.5 mV high (``benches/model_channel.sp`` with the test frame after the lit frames, schematic hold and buffer). The agreement frame now follows the dark frame, as test mode is used, and the case stands in ``signoff/pending``. In normal mode a dark lane after a full-scale lane moves by at most 0.122 mV (row residue).
     - ``readout`` (row residue), the model bench run recorded in ``signoff/pending``.
   * - The top-level wiring capacitors in the testbenches that repeat part of the channel can drift from the drawn layout, and the buffer's feedback tie lies outside its block testbenches.
     - moderate
     - Partly met. The capacitors (sum 18 fF, out 9 fF, OUT_INT 23 fF, bus 39 fF, OUT 5 fF, tbot 2 fF) were taken by hand from the extraction of b271a82 less the blocks' own wiring, and nothing checks them against a later layout. The channel benches themselves simulate the extraction, so their rows see any change. The tie is drawn in the channel and checked by the channel's LVS, and buffer_amp is the drawn cell in both configurations.
     - ``signoff run signoff/layout.toml`` (channel LVS).
   * - A capacitance-only extraction misses the resistance of the VSS riser that the hold bottom plates share with the drivers, about 7 Ohm, which could bounce the holds by about 1.4 mV as they open.
     - moderate
     - Open. Every extraction is capacitance only, and no resistive extraction of the supplies was run. The datasheet states it.
     - none
   * - Csum measured in an unspecified state would leave out the photodiode.
     - minor
     - No change. ``benches/model_core.sp`` steps VREF 1 us into the integration with lane 0 selected and 1 pF on its input, and gives 1.574 pF at tt.
     - ``model`` at the three corners.

The new layout fault ``tests/faults/hold_top_plate_open.patch`` leaves out the metal-4 join between the hold capacitor's top-plate contact and the hold track, and fails LVS of sample_hold and of the channel in ``signoff run signoff/layout.toml``.
