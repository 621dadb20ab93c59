Integrator transient with one lane at 400 nA for 7 us
.include $ROOT/spice/integrator.spice

vsupply vdd 0 pwl(0 0 1u {vdd})
xbias vdd 0 ib_ota ib_buf bias
xbufload ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

vref_source vref_src 0 0.4
rref vref_src vref 1k
vpark_source vpark_src 0 0.4
rpark vpark_src vpark 1k
vtest_source vtest_src 0 1.0
rtest vtest_src vtest 1k

vsense vdd vdd_core 0
xintegrator vdd_core 0 in0 in1 in2 in3 vref vpark tbot out sel0 sel1 sel2 sel3 ret ib_ota integrator
xinjector vdd 0 vtest tbot tstep test_injector

* sequencer lines through 2 kOhm with 1 ns edges
vret ret_src 0 pwl(0 0 1u {vdd} 10u {vdd} 10.001u 0 17.5u 0 17.501u {vdd})
rret ret_src ret 2k
vsel sel_src 0 pwl(0 0 1u {vdd} 17.25u {vdd} 17.251u 0)
rsel sel_src sel0 2k
* parked lanes
rsel1 sel1 0 2k
rsel2 sel2 0 2k
rsel3 sel3 0 2k
rtstep tstep 0 2k

* photodiodes
ipd0 in0 0 dc 400n
cpd0 in0 0 1p
cpd1 in1 0 1p
cpd2 in2 0 1p
cpd3 in3 0 1p

* hold and route
* Stand-in for the sample-and-hold until its netlist exists.
xhold out 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
croute out 0 40f

.control
set num_threads=1
save v(out) v(xintegrator.sum) i(vsense)
tran 5n 19u
meas tran out_reset find v(out) at=9.9u
meas tran out_start find v(out) at=10.05u
meas tran out_end find v(out) at=17.001u
meas tran sum_min min v(xintegrator.sum) from=10u to=17u
meas tran sum_max max v(xintegrator.sum) from=10u to=17u
meas tran idd avg i(vsense) from=5u to=9.9u
meas tran reset_done when v(out)=0.402 fall=1 from=17.5u
let rise_v = out_end - out_reset
let rise_error_pct = 100*(rise_v/(400n*7u/3.5p) - 1)
let pedestal_mv = 1000*(out_start - out_reset)
let idd_ua = idd*1e6
let reset_ns = (reset_done - 17.5u)*1e9
echo rise_v = $&rise_v
echo rise_error_pct = $&rise_error_pct
echo reset_pedestal_mv = $&pedestal_mv
echo integrator_idd_ua = $&idd_ua
echo reset_settle_ns = $&reset_ns
.endc
.end
