.subckt reset_switch vdd vss sum out ret

* input inverter
xmi1n retb ret vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1p retb ret vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nmos gate, slow rise and fast fall
* The 0.42/4 pull-up charging the 2/2 gate capacitor keeps the switch open for more
* than 5 ns at fast, until the previous hold's sample switch has opened on the same
* edge. No slower, because after a full-scale lane the output needs nearly all of the
* 500 ns reset at slow to come back to vref.
xmg1n gn retb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmg1p gn retb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgn vss gn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos gate, follows gn
* a plain inverter, so the pmos path closes with the nmos path and not a stage later
xmg2n gp gn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmg2p gp gn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch, small so that its charge on the 0.4 V summing node stays near 0.3 fC
xmsn sum gn out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsp sum gp out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output clamp
* Holds out near 0.2 V below vdd under a lane far above full scale. The sense pfet is
* the only device that draws current from out below the clamp, and it draws less than
* 1 nA at 1.2 V in every corner and crossing, so the OTA keeps 60 dB there. Its current
* is compared with a small threshold current, and only the excess is amplified about
* 400 times into the clamp pfet, which passes current from out into sum.

* replica, one pfet drop below vdd at 2 to 3 uA
xmcr vb vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcr1 vb vdd cr1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcr2 cr1 vdd cr2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcr3 cr2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* threshold current, about 25 nA: a 0.42/120 copy of the replica pfet
xmct1 nt vb ct1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmct2 ct1 vb ct2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmct3 ct2 vb ct3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmct4 ct3 vb ct4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmct5 ct4 vb ct5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmct6 ct5 vb ct6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmct7 ct6 vb ct7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmct8 ct7 vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtd nt nt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmts cx nt vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense pfet
* 0.42/5 sets the knee at 1.38 V at slow and 1.31 V at 1.62 V and 95 C; a wider device
* moves it down and costs in-circuit gain at 1.2 V
xmcs cx vb out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* excess current, ten times into px
* small gates, because the excess is a few nA and this node's pole sets the clamp's loop
xmcd cx cx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmcm px cx vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* dead band
* About 50 nA into px keeps the clamp pfet off until the mirror passes more. Without it
* an 800-fold gain turned the leakage near the knee into 30 to 100 nA at 95 C.
xmcu1 px vb cu1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcu2 cu1 vb cu2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcu3 cu2 vb cu3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcu4 cu3 vb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clamp pfet, forty times its diode
* fed from out, so it never takes more than the OTA can drive
xmcp px px out vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmco sum px out vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends reset_switch
