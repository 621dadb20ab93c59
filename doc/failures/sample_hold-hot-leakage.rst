Switch leakage at 1.62 V and 95 C
=================================

Cause
-----

At the fast process with 1.62 V and 95 C a full-scale lane holds 1.31 V, only 0.31 V below the gate of every open low-Vt PMOS switch. In the L = 0.35 um bin of pfet_01v8_lvt that margin leaves 0.21 nA/um of subthreshold current (source at 1.31 V, drain at 0.4 V, gate and well at 1.62 V). The NMOS devices see their gate 0.4 V below their source and carry about 2 pA/um.

While a full-scale lane was read, the open read PMOS of each other hold drew 0.31 nA from the bus and the open sample PMOS of the read hold 0.19 nA toward the integrator output, so the hold and the bus fell by 0.31 mV/us. The held output dropped 1.9 mV over the read, which the settle row took as 6.14 us of settling. A dark lane read after it rose by 0.68 mV, and a full-scale lane read 1.06 mV higher when the other holds sat at 1.31 V rather than at 0.4 V, since the read PMOS of an idle hold then stopped leaking. The droop testbench at the same crossing showed 0.56 mV over 32 us.

Fix
---

The leakage falls steeply with length under the same bias: 19 pA/um at L = 0.5 um and 0.7 pA/um at L = 1 um. The read PMOS is now L = 1 um and W = 4 um, because three of them face the bus during every read and their on-resistance only charges the bus. The sample PMOS is L = 0.5 um and W = 2 um. Both NMOS devices are L = 0.35 um, which at 1.62 V, ss and -40 C conducts three to five times better than L = 0.15 um between 0.85 and 0.9 V, with W = 0.5 um in the sample switch and W = 1 um in the read switch.

Two sizings failed on the way. L = 1 um, W = 2 um PMOS devices in both switches left too little conductance near 0.9 V at the slow corner. When the sample opened, the hold was still 1.8 mV short of the integrator output at 0.89 V, and INL at slow rose from 0.06% to 0.23%. A W = 1 um sample NMOS then moved the pedestal at the dark level from -0.25 mV to -0.53 mV at tt. The settle row measures against the held value, so a pedestal step above 0.5 mV puts the settling time at the sample itself, and settle at tt rose from 1.31 us to 1.50 us.

The sample switch still carries more channel charge than before. In the readout testbench the step of the output at the sample runs from -0.23 mV at the dark level to +0.47 mV at full scale at tt, and from -0.28 mV to +0.85 mV at fast, almost all of it linear in the level. At fast the full-scale step is above 0.5 mV, so settle there is now the 1.54 us from the start of the read to the sample (1.23 us before). The held-output noise estimate at tt rose from 178 to 183 uV rms, because the sample switch, which ties the hold to the integrator output during reset, changes the OTA's noise bandwidth there (the frozen reset term went from 61 to 73 uV, noise testbench).

.. list-table::
   :header-rows: 1

   * - Figure, schematic
     - Before
     - After
   * - settle at fast, 1.62 V, 95 C (us)
     - 6.14
     - 1.54
   * - residue at fast, 1.62 V, 95 C (mV)
     - 0.68
     - 0.006
   * - read_history at fast, 1.62 V, 95 C (mV)
     - 1.06
     - 0.015
   * - droop at fast, 1.62 V, 95 C (mV)
     - 0.56
     - 0.097
   * - inl at slow (% FS)
     - 0.062
     - 0.056

Run
---

Testbench readout at fast with 1.62 V and 95 C, with the hold, bus and integrator output voltages and the drain currents of the read and sample switch devices saved. Testbenches droop, linearity and readout as in the table and the text. DC sweeps of single pfet_01v8_lvt and nfet_01v8_lvt devices at ff, 95 C, 1.62 V (off current) and at ss, -40 C, 1.62 V (on conductance with 10 mV across). Schematic throughout, with the other blocks as in the last committed netlists.
