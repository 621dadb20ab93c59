.subckt overrange vdd vss out sum vref ret ibias run trip

* trip level, 15/17 of vdd
* A ratio of like resistors, so the level follows the supply and not the process or
* temperature. 0.88 VDD lies above the full-scale output at the low capacitor corner
* (1.31 V) plus the 0.1 V that an over-range reading must clear, and still leaves the
* OTA's output stack room to reach it with a lane at ten times full scale.

xrt1 vdd rt1 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po_0p35 l=50
xrt4 rt3 vtrip vss sky130_fd_pr__res_high_po_0p35 l=50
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
xrb14 rb13 rb14 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb15 rb14 rb15 vss sky130_fd_pr__res_high_po_0p35 l=50
xrb16 rb15 vss vss sky130_fd_pr__res_high_po_0p35 l=50

* bias current into the tap
xmx vtrip ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bias, about 2 uA from the ota's reference
xmb1 nb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output pair, out against the trip level
xmta ta nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma1 cm out ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma2 md vtrip ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* summing-node pair, vref against sum
xmtb tb ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmb3 d3 sum tb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4 d4 vref tb vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd3 d3 d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4 d4 d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmm3 cm d3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmm4 md d4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load mirror
xml1 cm md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2 md md vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
xms set cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmss set nb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=4 ad=0.232 as=0.232 pd=2.38 ps=2.38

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
