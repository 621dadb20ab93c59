Sample switch pedestal depends on the level
===========================================

Cause
-----

The sample switch was first sized with equal NMOS and PMOS gate areas (1.26 um by 0.35 um each), expecting the two channel charges to cancel. They do not cancel with the level. The NMOS releases less charge and the PMOS more as the level rises, so both move the pedestal in the same direction. The pedestal moved from -1.0 mV at 0.4 V to +0.2 mV at 1.2 V at typical (1.6 mV/V), which is 0.16% of the test-mode step against a budget of 0.1%.

Fix
---

Both devices were reduced to W = 0.84 um (NMOS L = 0.15 um, PMOS L = 0.35 um, the shortest length the PDK bins for pfet_01v8_lvt). The pedestal now moves by 0.55 mV over 0.4 to 1.2 V at typical and 0.78 mV at fast, almost all of it linear (0.05 mV bow at typical). The on-resistance rises to 35 kOhm near 0.85 V at slow, which still settles the 2 pF hold within the flat 500 ns before the sample.

Two PDK traps showed up on the way. The pfet_01v8_lvt has no model bin below L = 0.35 um, and an nfet_01v8 of W = 0.42 um, L = 20 um fails the BSIM parameter check at ss (negative pclm), so the driver delay uses W = 0.5 um, L = 8 um.

Run
---

Scratch transient of one sample_hold from 1 kOhm at 0.4, 0.8 and 1.2 V, sh opened at 5 us, at tt, slow and fast, schematic. The figures are not printed by a project testbench.
