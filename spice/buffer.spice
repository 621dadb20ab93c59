.subckt buffer vdd vss inp out ibias
xamp vdd vss inp out out ibias buffer_amp
.ends buffer

.subckt buffer_amp vdd vss inp inn out ibias

* bias input and mirrors
* low-Vt diode keeps the pin near 0.8 V at slow, so the bias sink stays saturated
xpin ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
* 5.2 uA, twice the current of the cascode-gate branch, for the quieter switch reference below
xpsw vsw ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 2.6 uA into the nmos cascode-gate diode
xpcn vcn ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* mirror gate filter
* The mirrors take their gates through about 51 kOhm onto a 2.6 pF pmos capacitor, a
* corner near 1.2 MHz, which keeps most of the bias block's noise off the output current
* source. A 150 kOhm filter moved a full-scale reading by several mV after a bright lane
* at ss, 1.62 V, 95 C, because ibf then recovers slowly from the kick of a read step.
xrf ibias ibf vss sky130_fd_pr__res_high_po_0p35 l=50
xcf vdd ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* current switch reference
* The diode Vgs at the constant-gm current stays within 0.65 to 0.71 V over the corners.
* At twice the width and twice the current its Vgs, and so the hand-over, is unchanged
* while its noise voltage falls by 3 dB.
xnsw vsw vsw vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The switch gate takes vsw through 51 kOhm onto a 3 pF nmos capacitor. Noise on the
* switch gate moves the tail between the pairs, and the floating hold follows the tail
* through the input gates, so it reached the read output unattenuated.
xrsw vsw vswf vss sky130_fd_pr__res_high_po_0p35 l=50
xcsw vss vswf vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode gates
* l=10 sets vcn near 1.05 V, so the nmos cascodes hold the fold nodes near 0.35 V
xncn vcn vcn cnsrc vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 10 kOhm lifts vcn by about 25 mV for the degenerated fold sinks. More leaves the
* output-side cascode in triode at ff, 1.98 V, 95 C, where the fold current is 50% higher.
xrcn cnsrc vss vss sky130_fd_pr__res_high_po_0p35 l=8
* vcp is one nmos Vgs below a long pmos diode, so the pmos cascodes keep 0.3 V across the top sources
xncp vcp vsw vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail and current switch
* the pair and the switch share one n-well tied to the tail node, which removes body effect at low input
* 15 uA, for a first-stage gm that matches the large Miller capacitor
xptail tail ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 ad=20.88 as=20.88 pd=144.6 ps=144.6
* wide, so that it takes the whole tail with little Vsg once the input passes the hand-over
xmsw nd vswf tail tail sky130_fd_pr__pfet_01v8_lvt w=100 l=4 ad=29 as=29 pd=200.6 ps=200.6
* The nmos tail mirror is narrow and long for a low gm. Its noise is common to the nmos
* pair, but the floating hold follows the pair's source through the input gates.
xnd nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xntail nsrc nd vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* about 0.5 uA keeps the idle nmos pair's source from floating, because that node
* drifts for microseconds below the hand-over and drags the held bus through the gates
* two 0.42/8 in series, because a single l=20 device has no operating point at ss from a dead supply
xnbleed1 nsrc vcn bleed vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbleed2 bleed vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pairs
* 600 and 320 um2 hold the hand-over step below 1 mV sigma
xmp1 foldl inn tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=4 ad=43.5 as=43.5 pd=300.6 ps=300.6
xmp2 foldr inp tail tail sky130_fd_pr__pfet_01v8_lvt w=150 l=4 ad=43.5 as=43.5 pd=300.6 ps=300.6
xmn1 topl inn nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmn2 topr inp nsrc vss sky130_fd_pr__nfet_01v8_lvt w=40 l=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folded cascode summing stage
* the top sources carry the full 15 uA tail, which one side of the nmos pair takes while it slews
xpt1 topl ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 ad=20.88 as=20.88 pd=144.6 ps=144.6
xpt2 topr ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=4 ad=20.88 as=20.88 pd=144.6 ps=144.6
* cascodes at l=1, short for a high pole at the fold and top nodes
xpc1 mirror vcp topl vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpc2 first vcp topr vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnc1 mirror vcn foldl vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xnc2 first vcn foldr vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* The fold sinks are degenerated by about 3 kOhm (70 mV at 23 uA), which cuts their
* noise at the read output by a quarter. They are short and wide to keep their Vdsat
* below the room that the degeneration leaves under the fold nodes at slow.
xnb1 foldl mirror degl vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb2 foldr mirror degr vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
* 5.73 um wide for matching, because 0.35/2 um resistors raised the hand-over step
* sigma from 0.6 to 5 mV
xrdl degl vss vss sky130_fd_pr__res_high_po_5p73 l=51
xrdr degr vss vss sky130_fd_pr__res_high_po_5p73 l=51

* output stage
* l=2 raises the first-stage output by about 30 mV, which the output-side cascode needs at ff
xno out first vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 21 uA from ibf, enough to slew the 2 pF ADC load up by 1 V in well under 1 us
xpo out ibf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=4 ad=27.84 as=27.84 pd=192.6 ps=192.6

* miller compensation
* The first stage's integrated noise goes as kT/Cc, so Cc is large (8.7 pF) and the
* 15 uA tail keeps gm1/Cc, the unity-gain frequency, near 2 MHz. rz is 4.3 kOhm.
xrz first comp vss sky130_fd_pr__res_high_po_0p35 l=3.4
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=66 l=66
.ends buffer_amp
