.subckt ota vdd vss inp inn out ibias

* reference diode and tail
* Low-Vt throughout the pmos side: the standard pfet needs about 1.3 V of Vsg at
* 10 uA in the slow corner, which leaves no room above a 0.4 V input.
* two w=5 units take the 10 uA reference, four make the 20 uA tail
xmref1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmref2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtail1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtail2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtail3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmtail4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair
* w/l 40 a side puts 10 uA near weak inversion for gm, l=1 keeps flicker noise modest
xmin1 folda inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmin2 folda inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmip1 foldb inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmip2 foldb inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* folding sinks
* eight 18/4 units a side sink 16 uA at low density, so 0.15 V of Vds is enough at fast
xmsa1 folda vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsa2 folda vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsa3 folda vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsa4 folda vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsa5 folda vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsa6 folda vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsa7 folda vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsa8 folda vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsb1 foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsb2 foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsb3 foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsb4 foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsb5 foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsb6 foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsb7 foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsb8 foldb vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58

* nmos cascodes
* wide for a small Vdsat at the 0.4 V output end, l=2 for gm*ro
xmcna out vcn folda vss sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmcnb mirror vcn foldb vss sky130_fd_pr__nfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* pmos cascode mirror
* 60/2 keeps the top pair below 0.1 V of Vdsat so the output reaches 1.32 V at slow
xmla topa mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmlb topb mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmcpa out vcp topa vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmcpb mirror vcp topb vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58

* bias branches
* 2 uA into one sink unit sets vbn for 16 uA sinks
* 2.5 uA into a 1.2/2 diode puts the fold nodes near 0.17 V
* 2 uA through a 2/4 diode gives the top pair about 0.2 V
xmpb1 vbn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpb2 vcn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmnb2 vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnb3 vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmpb3 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ota
