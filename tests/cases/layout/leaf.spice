* two leaf cells for the netlist reader

.subckt other a b
xm1 a b a a sky130_fd_pr__nfet_01v8 w=9 l=9
.ends other

.SUBCKT leaf vdd vss in out
* inverter, the pmos on two lines
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp out in vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt
* a comment between continuation lines
+ w = 3.5 l=0.5 $ trailing comment
xcload out vss sky130_fd_pr__cap_mim_m3_1 w=13.08 l=6.5

xrbias in mid vss sky130_fd_pr__res_high_po_0p35 l=17 ; trailing comment
.ends leaf
