Test-mode slot after a bright lane starts high
=============================================

Cause
-----

A first agreement frame in test mode followed the lit frames of the model bench. At slow, a dark test-mode slot read 5.9 mV high after a lane at about 1.1 V, and 1.5 mV high after one at 1.03 V (model bench at slow, core extracted, hold and buffer from their schematics, outside CI). A rerun that saved the inner nodes showed the cause. In cycle 0 the injector lifts Ctest's bottom plate to VTEST, which kicks the summing node to 0.72 V while the reset is still pulling the output down from 1.1 V. When ret falls, the summing node is still at 0.385 V and has not settled, so the slot starts about 6 mV high. The model's reset is ideal and does not show it, and the testmode testbench runs its test frame after a dark frame, so no row sees it.

Fix
---

None made. The agreement bench now runs its test frame after the dark frame, as test mode is used in a production test with the lanes dark, and the datasheet says so. The case stands in ``signoff/pending``. A later tstep rise, after the reset has settled, or a longer reset in test mode would remove it, and the sequencer's timing would then need its own review.

Run
---

``model`` through ``signoff sim`` at slow with the test frame after the lit frames, and a rerun that saved sum and out.
