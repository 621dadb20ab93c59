.subckt bias vdd vss ib_ota ib_buf

* pmos mirror
* Low-Vt, because a standard pfet needs about 1.3 V of Vsg in the slow corner and
* would leave the K = 4 device below in triode at 1.62 V. l=2 for mirror accuracy.
xmp1 vgn vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2 vgp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* beta multiplier
* 4/4 units in moderate inversion at 5 uA, one against four for K = 4
xmn1 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2a vgp vgn src vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2b vgp vgn src vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2c vgp vgn src vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2d vgp vgn src vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* about 18 kOhm, 5 uA a branch at tt
xr1 src vss vss sky130_fd_pr__res_high_po_0p35 l=17

* output mirrors
* Two units make 10 uA. No cascode, because a standard pfet diode on the consumer
* side puts the pin near 0.3 V at 1.62 V and -40 C. l=4 keeps the current within
* about 2 % over the pin range.
xmo1a ib_ota vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo1b ib_ota vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2a ib_buf vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2b ib_buf vgn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* While the core is off, start follows vdd through the 8x8 mim capacitor (about
* 130 fF, far above the node's own capacitance) and xms pulls vgp down and vgn up.
* Once vgn rises, xmd holds start at vss and the branch draws no current.
xcs start vdd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* 1/0.5, strong enough to pull vgp down within the 1 us ramp at slow
xms vgp start vgn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/1 holds start within a few mV of vss once vgn is up, so xms stays off
xmd start vgn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
