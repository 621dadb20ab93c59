.subckt sample_hold vdd vss in bus sh rd

* sample driver
* the long pull-down delays the turn-on by at least 5 ns, while turn-off passes two fast stages
xsd1p sh_slow sh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd1n sh_slow sh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsdc vss sh_slow vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsd2p sh_n sh_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd2n sh_n sh_slow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd3p sh_p sh_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd3n sh_p sh_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sample switch
* The pfet is longer than the minimum because a lane stopped at the over-range level holds
* the integrator output near 1.45 V, close to its gate, while the lane read in that slot has
* its hold on the bus. At fs, 1.62 V, 95 C, a 5/0.5 device leaked 0.3 to 1 nA at 1.36 to 1.40 V.
* The nfet at l=0.35 conducts three to five times better than at l=0.15 from 0.85 to 0.9 V at slow.
* In cycle 15 the hold is most of the integrator's load, and the CTIA loop keeps 60 degrees
* at ss, 1.62 V, -40 C with low R and C only while the pair stays near 12 kOhm at 0.85 V.
* The widths are set for that: at 0.85 V the w=11 l=0.75 pfet conducts 45 uS, 13% more
* than w=5 at l=0.5, which pays for most of its larger junctions (65.7 degrees against 67.7),
* and w=9 gave 62.2 degrees.
xsn in sh_n hold vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.35 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xsp in sh_p hold vdd sky130_fd_pr__pfet_01v8_lvt w=11 l=0.75 ad=3.19 as=3.19 pd=22.58 ps=22.58

* half-size dummies on the hold side
* They turn on as the pair turns off and take back most of the channel charge that it leaves
* on the hold, 3.8 mV at full scale at tt without them. The read starts 1.75 us before the
* sample, and settling must end within 2 us of it, so the sample may move the output only
* by less than 0.5 mV.
xsdn hold sh_p hold vss sky130_fd_pr__nfet_01v8_lvt w=0.625 l=0.35 ad=0.18 as=0.18 pd=1.83 ps=1.83
xsdp hold sh_n hold vdd sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.75 ad=1.595 as=1.595 pd=11.58 ps=11.58

* hold capacitor
* the bottom plate sits on vss, so its substrate parasitic is shorted and only the small
* top-plate parasitic stays on the hold node
xch hold vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* read driver
xrd1p rd_slow rd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd1n rd_slow rd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrdc vss rd_slow vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd2p rd_n rd_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd2n rd_n rd_slow vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd3p rd_p rd_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd3n rd_p rd_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* read switch
* Three open read switches face the bus while a full-scale lane is read, so the pfet is
* l=1 (0.7 pA/um at ff, 95 C, 1.62 V) and w=4 for the conductance that l costs.
xrn hold rd_n bus vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp hold rd_p bus vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends sample_hold
