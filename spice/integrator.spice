.subckt integrator vdd vss in0 in1 in2 in3 vref vpark tbot out sel0 sel1 sel2 sel3 ret ibias trip

xota vdd vss vref sum out ibias ota
xarray sum out tbot cap_array
xreset vdd vss sum out ret reset_switch
xover vdd vss out sum vref ret ibias run trip overrange

* lane selects
xlane0 vdd vss in0 sum vpark sel0 run lane_switch
xlane1 vdd vss in1 sum vpark sel1 run lane_switch
xlane2 vdd vss in2 sum vpark sel2 run lane_switch
xlane3 vdd vss in3 sum vpark sel3 run lane_switch

.ends integrator
