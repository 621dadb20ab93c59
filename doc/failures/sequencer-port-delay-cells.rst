Port buffers of the routed sequencer drawn as delay cells
=========================================================

Cause
-----

The stock flow buffers every port of the block, and with no cell named it chose sky130_fd_sc_hd__clkdlybuf4s15_1 for all 20 of them (2 inputs, 18 outputs). The routed layout passed the detailed router with no violation, but Magic's full rules (style drc(full)) found 40 licon.8a errors in 6_final.gds, a pair inside each of the 20 delay cells. The same cell read alone shows none. A delay cell is also a poor driver for the switch-driver inputs, since it gives every output a slow edge.

Fix
---

flow/config.mk names sky130_fd_sc_hd__buf_2 for the port buffers (BUFFER_PORTS_ARGS). Magic now finds no error in the routed sequencer, and the slack at both corners stays positive.

Run
---

flow/run.sh, then Magic 8.3.629 with the kit's sky130A.magicrc on results/sky130hd/sequencer/base/6_final.gds (drc check, drc count). This DRC is not part of the flow's figures.
