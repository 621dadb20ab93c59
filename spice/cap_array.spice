.subckt cap_array sum out tbot

* Unit w = l = 13.08 um. The kit model gives 2 fF/um^2 on (w + 0.15)(l + 0.15),
* so 2 * 13.23 * 13.23 = 350.1 fF a unit.

* integrating capacitor, ten units
xcint0 sum out sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xcint1 sum out sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xcint2 sum out sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xcint3 sum out sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xcint4 sum out sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xcint5 sum out sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xcint6 sum out sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xcint7 sum out sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xcint8 sum out sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08
xcint9 sum out sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08

* test capacitor
xctest sum tbot sky130_fd_pr__cap_mim_m3_1 w=13.08 l=13.08

.ends cap_array
