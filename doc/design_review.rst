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
     - ``testmode`` at every corner and in the 16-sample mismatch run, with the bus capacitance of the netlist from ``buscap`` beside it.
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
     - moderate
     - Open. Longer standard PMOS devices stop the leak but widen the dead band of the previous case. A T-switch with its middle node tied to VREF while off, or a clamp on OUT_INT well below VDD, is needed.
     - ``overload`` at every corner (row ``overload_residue``, on the pending list).
