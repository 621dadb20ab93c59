.subckt overrange vdd vss out sum vref ret ibias run trip

* trip level, 14/25 of vdd plus the bias copy below
* A full-scale lane reads 1.31 V at the low capacitor corner, so a lane at twice full
* scale must be stopped near 1.42 V even with a 1.62 V supply. Hot, that is also where
* the open low-Vt switches begin to leak from the integrator output and from a stopped
* hold, so the level is no higher than it must be.

xrt1 vdd rt1 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt4 rt3 rt4 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt5 rt4 rt5 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt6 rt5 rt6 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt7 rt6 rt7 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt8 rt7 rt8 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt9 rt8 rt9 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt10 rt9 rt10 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt11 rt10 vtrip vss sky130_fd_pr__res_high_po_0p35 l=50
xrb1 vtrip rb1 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb10 rb9 rb10 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb11 rb10 rb11 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb12 rb11 rb12 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb13 rb12 rb13 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb14 rb13 vss vss sky130_fd_pr__res_high_po_0p35 l=50

* bias current into the tap
* A copy of the constant-gm current through the tap's 330 kOhm lifts the level by about
* 0.36 V at slow and 0.51 V at ff, 1.62 V, 95 C. Cold and slow, the OTA needs most of the
* reset to bring a stopped hold back to vref, so the level there is kept near 1.27 V.
xmx vtrip ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.3 l=1 ad=0.377 as=0.377 pd=3.18 ps=3.18

* bias, about 5 uA from the ota's reference
xmb1 nb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output pair, out against the trip level
* Its gate is the only load on out, so the OTA keeps its gain up to the trip level.
xmta ta nb vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
xma1 cm out ta vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma2 md vtrip ta vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* summing-node pair, vref against sum
* A bright lane pulls sum below vref by the OTA's output current over its gm, up to
* 0.12 V at 4 uA when cold, and once the lane is parked the OTA lifts out by that much
* again. This pair adds vref - sum to out, so the comparator trips on the level that
* the output will settle at, and a bright lane is stopped little higher than a dim one.
* Its tail is below the output pair's, so a dip of sum alone never trips it.
xmtb tb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmb3 d3 sum tb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb4 d4 vref tb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmd3 d3 d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4 d4 d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmm3 cm d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmm4 md d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load mirror
xml1 cm md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2 md md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
xms set cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmss set nb vss vss sky130_fd_pr__nfet_01v8 w=1.9 l=1 ad=0.551 as=0.551 pd=4.38 ps=4.38

* latch, cleared while ret is high
xml_q1n q ret vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml_q2n q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml_q1p q1 ret vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xml_q2p q qb q1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xml_b1n qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml_b2n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xml_b1p qb1 set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xml_b2p qb q qb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* outputs
xmo_rn run q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo_rp run q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmo_tn trip qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmo_tp trip qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends overrange
