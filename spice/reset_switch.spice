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

.ends reset_switch
