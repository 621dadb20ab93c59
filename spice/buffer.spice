.subckt buffer vdd vss inp out ibias
xamp vdd vss inp out out ibias buffer_amp
.ends buffer

.subckt buffer_amp vdd vss inp inn out ibias

* bias input and mirrors
* low-Vt diode keeps the pin near 0.8 V at slow, so the bias sink stays saturated
xpin ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpsw vsw ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcn vcn ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* mirror gate filter
* The mirrors take their gates through about 51 kOhm onto a 2.6 pF pmos capacitor, a
* corner near 1.2 MHz. Unfiltered, they passed 45 uV rms of the bias block's noise to
* the output at typical, mostly through the output current source. The filter leaves 9 uV.
xrf ibias ibf vss sky130_fd_pr__res_high_po_0p35 l=50
xcf vdd ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* current switch reference
* the diode Vgs at the constant-gm current stays within 0.65 to 0.71 V over the corners
xnsw vsw vsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gates
xncn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncp vcp vsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail and current switch
* the pair and the switch share one n-well tied to the tail node, which removes body effect at low input
* 15 uA, for a first-stage gm that matches the large Miller capacitor
xptail tail ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 ad=20.88 as=20.88 pd=144.6 ps=144.6
vpair tail psrc 0
xmsw swd vsw tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
vswitch swd nd 0
xnd nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xntail nsrc nd vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 0.5 uA keeps the idle nmos pair's source from floating, because that node
* drifts for microseconds below the hand-over and drags the held bus through the gates
* two 0.42/8 in series, because a single l=20 device has no operating point at ss from a dead supply
xnbleed1 nsrc vcn bleed vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbleed2 bleed vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pairs
* 600 and 320 um2 hold the hand-over step below 1 mV sigma
xmp1 foldl inn psrc tail sky130_fd_pr__pfet_01v8_lvt w=150 l=4 ad=43.5 as=43.5 pd=300.6 ps=300.6
xmp2 foldr inp psrc tail sky130_fd_pr__pfet_01v8_lvt w=150 l=4 ad=43.5 as=43.5 pd=300.6 ps=300.6
xmn1 topl inn nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn2 topr inp nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folded cascode summing stage
* the top sources carry the full 15 uA tail, which one side of the nmos pair takes while it slews
xpt1 topl ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 ad=20.88 as=20.88 pd=144.6 ps=144.6
xpt2 topr ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 ad=20.88 as=20.88 pd=144.6 ps=144.6
xpc1 mirror vcp topl vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpc2 first vcp topr vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnc1 mirror vcn foldl vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xnc2 first vcn foldr vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* Longer devices would lower the mirror's noise further, but their Vdsat leaves the
* output-side cascode no room below the output device's gate (near 0.65 V).
xnb1 foldl mirror vss vss sky130_fd_pr__nfet_01v8 w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58
xnb2 foldr mirror vss vss sky130_fd_pr__nfet_01v8 w=18 l=8 ad=5.22 as=5.22 pd=36.58 ps=36.58

* output stage
xno out first vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.80 as=5.80 pd=40.58 ps=40.58
xpo out ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ad=27.84 as=27.84 pd=192.6 ps=192.6

* miller compensation
* The first stage's integrated noise goes as kT/Cc, so Cc is large (8.7 pF) and the
* 15 uA tail keeps gm1/Cc, the unity-gain frequency, near 2 MHz. rz (4.3 kOhm) is
* scaled with 1/Cc to keep the zero in place.
xrz first comp vss sky130_fd_pr__res_high_po_0p35 l=3.4
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=66 l=66
.ends buffer_amp
