.subckt ota vdd vss inp inn out ibias

* reference diode and tail
* Low-Vt throughout the pmos side: the standard pfet needs about 1.3 V of Vsg at
* 10 uA in the slow corner, which leaves no room above a 0.4 V input.
* Every pmos current source is this one 5/1 unit, because narrower devices sit in
* another width bin of the models and mirror up to 25 % off.
xmref1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmref2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtail2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtail3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtail4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair
* w/l 80 a side keeps 10 uA near weak inversion, so the pair's gm stays above the sinks'
xmin1 folda inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmin2 folda inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmip1 foldb inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmip2 foldb inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folding sinks
* five 12/4 units a side sink 12.5 uA, so the cascodes carry 2.5 uA
* w/l 3 is a compromise between sink noise (gm) and the 0.35 V end of the output range
xmsa1 folda vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsa2 folda vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsa3 folda vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsa4 folda vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsa5 folda vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsb1 foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsb2 foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsb3 foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsb4 foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsb5 foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nmos cascodes
* wide for a small Vdsat at the 0.35 V output end, l=2 for gm*ro
xmcna out vcn folda vss sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmcnb mirror vcn foldb vss sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58

* pmos cascode mirror
* The top pair is kept to 40/1 because its gates load the mirror node, whose pole
* sets the CTIA phase margin. The cascodes are 100/2 for a small Vdsat, so the
* output reaches 1.2 V at 1.62 V and 95 C.
xmla topa mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmlb topb mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmcpa out vcp topa vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
xmcpb mirror vcp topb vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6

* sink bias
* one unit (5 uA) into two sink units
xmpb1 vbn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnb1a vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnb1b vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nmos cascode bias
* A copy of the cascode sits on a 5/4 device whose gate is on vcn. That device runs in
* triode and holds the fold nodes 0.05 to 0.08 V above the sinks' Vdsat over process
* and temperature (0.11 V at slow, 0.21 V at fast).
xmpb2 vcn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnc2a vcn vcn ncas vss sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmnc2b vcn vcn ncas vss sky130_fd_pr__nfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmnt2 ncas vcn vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos cascode bias
* The same scheme from a sink unit (2.5 uA, the cascode current): a copy of the pmos
* cascode over a triode 4/1 with its gate on vcp. The top pair then gets about 0.1 V
* of Vds at slow, 0.145 V at typical and 0.18 to 0.19 V at fast, following its own
* Vdsat. A plain diode would run in strong inversion, where its Vsg rises with
* temperature while the cascodes' falls, and starve the cascodes when hot at 1.62 V.
xmnb3 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpc3 vcp vcp pcas vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.6 ps=200.6
xmpt3 pcas vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold clamps
* A reset after a full-scale lane sends the whole 20 uA tail into one fold node. Left
* alone, that node rises to 1.2 V and cuts off its cascode, and the OTA does not recover
* within the 0.5 us reset at slow. The clamps hold the node near 0.7 V and leak at
* most 1.4 nA (fast, 95 C) with the fold nodes at 0.11 to 0.21 V.
xmka folda folda vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkb foldb foldb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends ota
