.subckt integrator vdd vss in0 in1 in2 in3 vref vpark tbot out sel0 sel1 sel2 sel3 ret ibias

xota vdd vss vref sum out ibias ota
xarray sum out tbot cap_array
xreset vdd vss sum out ret reset_switch

* lane selects
xlane0 vdd vss in0 sum vpark sel0 lane_switch
xlane1 vdd vss in1 sum vpark sel1 lane_switch
xlane2 vdd vss in2 sum vpark sel2 lane_switch
xlane3 vdd vss in3 sum vpark sel3 lane_switch

* estimated wire loads
* The summing node joins four lane switches, the reset switch, the array's top
* plates and the input pair, about 300 um of metal 4 and metal 2 at 0.15 fF/um.
csum_wire sum vss 50f
* The output joins the OTA, the reset switch and the array's bottom plates, about
* 200 um inside the core. The run to the holds is the channel's own.
cout_wire out vss 30f

.ends integrator
