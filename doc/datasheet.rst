nevctia datasheet
=================

nevctia is a four-lane received-power monitor front end for a quad optical transceiver on the SKY130 process. Each lane's monitor photodiode current, 0 to 400 nA full scale, is integrated for 7 us on a 3.5 pF MIM capacitor by one shared capacitive-feedback transimpedance amplifier (CTIA), sampled onto the lane's own 2 pF hold, and read through a rail-to-rail unity-gain buffer onto the 2 pF input of the chip's housekeeping ADC. The held output runs from 0.4 V (dark) to 1.2 V (full scale). A test mode steps VTEST onto a 350 fF capacitor drawn from the same unit as the integrating capacitor, which gives a dark gain check of 0.1 V for VTEST = 1.0 V. A sequencer clocked at 2 MHz runs the four lanes on a rolling 32 us frame and announces each settled reading with its lane number.

Block diagram
-------------

::

   IN0..IN3 --> lane switches (select, or park to VPARK) --+
                                                           v
   VTEST --> test injector --> Ctest --------------------> SUM --> OTA, Cint, reset switch --> OUT_INT
                                                                                                 |
                                 sample-and-hold x4 (2 pF, tracks OUT_INT in its own slot) <-----+
                                           |
                                 read bus (joined in cycle 12) --> buffer --> OUT --> ADC (2 pF)

   bias (constant-gm with start-up) --> OTA, buffer
   sequencer (CLK, RST_N, TEST_MODE, trip) --> ret, sel, sh, rd, tstep --> switches
                                           --> VALID, LANE[1:0], TEST, OVER --> ADC controller

Every block is drawn, and the channel is delivered as one cell with its GDS, LEF and extracted netlist (Layout, below). The channel is simulated from its extraction as one cell, capacitance only, with its top-level wiring. The blocks are described in the architecture document.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - IN0 to IN3
     - analog in
     - photodiode cathodes, anodes on VSS; the photocurrent leaves the pin
   * - VREF
     - analog in
     - 0.4 V reference of the summing node, OTA gate only
   * - VPARK
     - analog in
     - 0.4 V park level for lanes that are not integrated
   * - VTEST
     - analog in
     - test-mode voltage, 1.0 V nominal
   * - OUT
     - analog out
     - held output of the lane being read, 0.4 to 1.2 V, drives 2 pF
   * - CLK
     - digital in
     - 2 MHz clock
   * - RST_N
     - digital in
     - asynchronous reset, active low, released through two flops
   * - TEST_MODE
     - digital in
     - asynchronous; taken at the end of a slot for the next slot
   * - VALID
     - digital out
     - OUT carries a settled reading
   * - LANE[1:0]
     - digital out
     - lane of the reading on OUT
   * - TEST
     - digital out
     - the reading was integrated in test mode
   * - OVER
     - digital out
     - the lane of the reading passed the over-range trip level, so OUT holds that level or more

Timing
------

A slot is 16 cycles of 500 ns and belongs to one lane. Lane k is reset and selected at cycle 0, integrates from the fall of ret at the end of cycle 0 to the fall of sel[k] at the end of cycle 14 (7 us), and is sampled when sh[k] opens at the end of cycle 15. Its read starts in the middle of cycle 12 of its own slot, on the falling edge of CLK, while the hold still tracks the integrator, and VALID is high for lane k during cycles 3 to 11 of the next slot, with LANE = k. A reading is therefore valid 2 us after the sample is taken, and the ADC should sample OUT late in the VALID window. The half-cycle read assumes a clock of 50% duty cycle. Four slots make a 32 us frame, and each lane's reading is renewed once a frame. OVER changes with LANE and TEST when VALID rises, and it is high for a lane whose integrator output reached the over-range trip level before sel[k] fell. A lane that crosses the level within the comparator's delay (20 to 40 ns) of the fall of sel[k] reads at the level with OVER low.

.. list-table::
   :header-rows: 1

   * - Cycle of slot k
     - 0
     - 1
     - 2
     - 3 to 11
     - 12
     - 13, 14
     - 15
   * - ret
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sel[k]
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 0
   * - sh[k]
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - rd[k-1] / rd[k]
     - 1 / 0
     - 1 / 0
     - 1 / 0
     - 1 / 0
     - 1 / 0, then 0 / 1
     - 0 / 1
     - 0 / 1
   * - tstep in test mode
     - 1
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - VALID for lane k-1
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
     - 0

RST_N drives ret and every sh line high and every other sequencer output low, so every hold follows the reset level. VALID stays low for a lane until it has been sampled since reset. TEST_MODE is passed through two flops and applies from the next slot, so a reading is never half in test mode.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 95
     - C
   * - Clock frequency
     -
     - 2
     -
     - MHz
   * - VREF, VPARK (through 1 kOhm)
     -
     - 0.4
     -
     - V
   * - VTEST (through 1 kOhm)
     -
     - 1.0
     -
     - V
   * - Photodiode current, full scale
     - 0
     -
     - 400
     - nA
   * - Photodiode capacitance
     -
     - 1
     -
     - pF
   * - ADC load on OUT
     -
     - 2
     -
     - pF

Electrical characteristics
--------------------------

Min and max are taken over the corners tt (1.8 V, 27 C), slow (ss, 1.62 V, -40 C, high R and C) and fast (ff, 1.98 V, 95 C, low R and C), and typical is tt. Offsets are untrimmed. The source column says what each figure simulates: "channel extracted" has the whole channel, or the integrator core, from its extraction as one cell (capacitance only), "blocks extracted" has single blocks from their own extraction with the top-level wiring as capacitors, and "model" is the real-number model with parameters from the block runs at that corner. Every figure comes from the ``signoff run signoff/channel.toml`` of the CI run on a clean clone of commit ce6ae15 that the run record describes (its values.csv and the testbenches' logs).

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Transfer, held output rise per nA (7 us over the Cint that the linearity bench measures, times its fitted gain)
     - 1.761
     - 1.991
     - 2.269
     - mV/nA
     - channel extracted
   * - Gain error of four rising steps against I·7us/3.5pF (steps bench)
     - -12.06
     - -0.51
     - 13.49
     - %
     - channel extracted
   * - Dark level (steps bench)
     - 0.4016
     - 0.4018
     - 0.4023
     - V
     - channel extracted
   * - Integration nonlinearity, 0.4 to 1.2 V
     - 0.038
     - 0.038
     - 0.041
     - % FS
     - channel extracted
   * - Linear held-output swing at slow
     - 0.865
     -
     -
     - V
     - channel extracted
   * - OTA DC gain over 0.4 to 1.2 V, in the channel
     - 63.9
     - 66.0
     -
     - dB
     - channel extracted
   * - Residue after a full-scale lane
     -
     - 0.411
     - 0.448
     - mV
     - channel extracted
   * - Full-scale reading after a full-scale lane, against after a dark one
     -
     - 0.011
     - 0.091
     - mV
     - channel extracted
   * - Dark lanes beside a lane at 10 times full scale, each dark in the frame before (see Known limits)
     -
     - 0.965
     - 1.662
     - mV
     - channel extracted
   * - Largest fall of a reading below the next dimmer one, 0.9 to 10 times full scale
     -
     - -1.47
     - -0.56
     - mV
     - channel extracted
   * - Settling of OUT on 2 pF to 0.5 mV
     -
     - 1.93
     - 1.97
     - us
     - channel extracted
   * - Lowest reading from twice full scale up, less the full-scale reading
     - 0.176
     - 0.311
     -
     - V
     - channel extracted
   * - Held-output noise, estimate from .noise plus kT/C, worst of 0.4, 0.8 and 1.2 V
     -
     - 159.2
     -
     - uV rms
     - channel extracted
   * - Test-mode gain error against Ctest·VTEST/Cint
     - -0.37
     - -0.29
     - -0.27
     - %
     - channel extracted
   * - Test-mode gain error, 16 mismatch samples at tt
     - -0.39
     -
     - -0.17
     - %
     - channel extracted
   * - Supply current, mean over a frame (the limit of 200 uA applies at tt)
     -
     - 174.0
     -
     - uA
     - channel extracted
   * - Hold droop over 32 us at 95 C
     - 0.133
     - 0.147
     - 0.162
     - mV
     - blocks extracted
   * - Buffer hand-over voltage
     - 0.751
     - 0.751
     - 0.761
     - V
     - blocks extracted
   * - Buffer hand-over step, mismatch sigma at tt
     -
     - 0.75
     -
     - mV
     - blocks extracted
   * - CTIA loop phase margin over reset, integrate, sample and a stopped lane
     - 62.9
     - 66.3
     -
     - deg
     - blocks extracted
   * - Buffer loop phase margin on 2 pF at 0.4, 0.75 and 1.2 V
     - 67.5
     - 71.9
     -
     - deg
     - blocks extracted
   * - Bias start-up after the supply reaches 90%
     -
     - 0.00
     - 0.16
     - us
     - blocks extracted
   * - Model against transistors, a dark and a test-mode frame, five currents 0 to 400 nA and twice full scale
     -
     - 0.89
     - 1.05
     - mV
     - model against channel extracted
   * - Dynamic range, linear swing over held-output noise
     - 76.5
     - 76.8
     - 76.8
     - dB
     - model


The spread of the gain over the corners is that of the MIM capacitance, which moves by up to 13% with the kit's capacitor corners. The supply current is limited at typical only, where it is 174 uA.

At 1.62 V and 95 C, which the three corners never visit, the slow and fast processes give an OTA gain in the channel of 65.1 and 64.9 dB, settling in 1.84 and 1.94 us, residue of 0.359 and 0.451 mV, read history of 0.013 and 0.014 mV, droop of 0.162 and 0.187 mV, overload residue of 0.83 and 3.64 mV, a largest fall of -1.61 and -0.09 mV and an over-range margin of 0.292 and 0.119 V (same run).

At the three corners, a lane above full scale is stopped by the over-range comparator once its output, with the summing node's dip added, reaches the trip level, and it is parked until the next reset. Its reading is the trip level plus what the output gains while the switch opens, and it rises slowly with the current, so a lane at twice full scale or more reads at least 0.1 V above a full-scale lane and never below a dimmer lane. The trip level follows the supply and the bias current: 1.27 V at slow, 1.50 V at tt and 1.72 V at fast, and 1.39 and 1.42 V at ss and ff with 1.62 V and 95 C. OVER is set for such a reading.

Sequencer
---------

The sequencer (``rtl/sequencer.sv``) is synthesisable SystemVerilog. Its self-checking testbench runs it around the real-number model in Icarus and checks every output at every cycle against its own slot table, and the held value (within 10 uV of the nominal model's transfer) and the lane, test and over tags of every reading. Lanes change current between frames from dark to ten times full scale, test mode is entered and left at each of the 16 cycles of a slot, and reset is asserted 24 times in mid-frame. The testbench expects OVER for exactly the readings whose rise reaches the model's trip level, and it checks that such a reading is at least the trip level and never below the reading of a dimmer lane. A second testbench holds RST_N low from time zero with the clock running and TEST_MODE and trip unknown, and counts unknown outputs after each reset.

.. list-table::
   :header-rows: 1

   * - Characteristic
     - Value
     - Run
   * - Testbench checks / failures
     - 51456 / 0
     - ``logic`` (``tb/logic.py``)
   * - Unknown outputs after reset
     - 0
     - ``logic``
   * - Standard cells on sky130hd (flip-flops)
     - 131 (35)
     - ``flow`` (``flow/run.sh``)
   * - Die, cell area with taps
     - 70.1 x 70.1 um, 1728 um2
     - ``flow``
   * - Worst setup slack, slow / fast, 5% derate
     - 3.77 / 4.62 ns
     - ``flow``
   * - Worst hold slack, slow / fast, 5% derate
     - 0.38 / 0.12 ns
     - ``flow``
   * - Routing DRC violations and unrouted nets
     - 0
     - ``flow``

The slow and fast corners of the flow are the kit's ss_n40C_1v60 and ff_100C_1v95 cell views, the nearest to the channel's slow and fast corners.

Main curves
-----------

.. figure:: overrange.png

   Held output from dark to ten times full scale at tt, slow and fast, from the linearity and over-range testbenches of the CI run (channel extracted).

.. figure:: transfer.png

   Held output and INL against lane current at the three corners (linearity bench, 12 currents over three frames, channel extracted).

.. figure:: steps.png

   Held output of the four-lane steps at typical (steps bench, channel extracted): a dark frame, then 100, 200, 300 and 400 nA on lanes 0 to 3.

.. figure:: testmode.png

   Test mode at typical (testmode bench, channel extracted): a dark frame, then a test-mode frame with a step of 0.1 V expected.

.. figure:: noise.png

   Held-output noise terms at typical, an estimate from .noise plus kT/C (noise bench, channel extracted).

.. figure:: core_layout.png

   Integrator core layout: OTA, capacitor array, reset switch, over-range comparator and lane switches.

.. figure:: channel_layout.png

   Channel layout, 479.8 by 248.4 um: the integrator core at the upper left, the four sample-and-holds right of the array, the bias and test injector under the core and the buffer amplifier at the bottom.

.. figure:: sequencer_layout.png

   Routed sequencer on sky130hd from the stock OpenROAD flow (``make flow``).

Layout
------

The channel is one cell of 479.8 by 248.4 um, drawn on the kit's layers up to metal 4 with MIM capacitors, and ``make layout`` writes its GDS and a LEF abstract from Magic in which every pin is its labelled metal and all other metal is an obstruction. The cell has zero DRC errors in the kit's KLayout deck and in Magic's full rules and matches ``spice/channel.spice`` in LVS (342 devices, 25 pins), in ``signoff run signoff/layout.toml`` of the CI run on commit ce6ae15.

.. list-table::
   :header-rows: 1

   * - Edge
     - Layer
     - Pins
   * - left
     - metal 2
     - VREF, IN0 to IN3, SEL0 to SEL3
   * - upper
     - metal 3
     - TRIP, RET, VPARK, SH0, RD0 to SH3, RD3
   * - lower
     - metal 3
     - OUT, VTEST, TSTEP
   * - over the core
     - metal 4
     - VDD, VSS

VDD and VSS are lines of 1.2 um across the top of the core, which the level above joins to its supplies. OUT is a pin of the buffer's output. The route from it to the ADC is the user's, and its capacitance adds to the 2 pF load.

Known limits
------------

A dark lane read while the next lane is integrated follows the integrator output by about 0.08% of its move, through wiring capacitance inside each sample-and-hold and between the bus and OUT_INT. Beside a lane at ten times full scale, which the comparator stops at the trip level, a dark reading moves by 0.97, 1.12 and 1.66 mV at tt, slow and fast and by 3.6 mV at ff, 1.62 V, 95 C, against the 1 mV of the overload row. These figures hold where the dark lane was dark in the frame before or the lane read before it was not stopped. A dark lane that was itself above full scale in the frame before, read right after such a lane, fails the row by several times at slow, because the 500 ns reset does not bring the integrator output and that lane's hold back from near the trip level. For lanes within full scale the residue is at most 0.45 mV and the output settles within 1.97 us (CI run on ce6ae15, channel extracted). At 1.62 V and -40 C the output settles only in 2.89 us on the ss process with low R and C and in 2.22 us on fs (readout at the crossings on commit 261a4a2, outside CI).

At fs, 1.62 V, 95 C, a crossing that the three corners do not visit (``make crossings`` on commit 02b4e15, before the channel was drawn), a lane at ten times full scale moved the dark lane read during its slot by 5.5 mV, through the open low-Vt sample and read switches at the stopped level, and the stopped lane's own reading drifts by several millivolts during VALID. On sf at 1.62 V and -40 C a lane at twice full scale read only 0.080 V above a full-scale lane, though never below a dimmer one (same run). On the drawn channel at ss, 1.62 V, -40 C with low R and C, a full-scale lane already reaches the trip level, so it is stopped a few millivolts below its line and its reading carries OVER; the margin row fails there.

A test-mode slot read right after a bright lane reads high, by 5.9 mV at slow after a lane at about 1.1 V (model bench with its test frame after the lit frames, core extracted, hold and buffer from their schematics, outside CI), because Ctest's bottom plate rises while the reset is still pulling the output down. Test mode must be run with the lanes dark, as a production test does.

Every figure comes from an extraction of capacitance only. The resistance of the supply and ground wiring is not simulated.

A second integrating-capacitor range for high-power lanes is not provided.
