nevctia sequencer co-simulation over one frame

.include $ROOT/benches/sequencer.spice
.include $ROOT/spice/test_injector.spice

.param t_release=10.25u

vsupply vdd 0 pwl(0 0 1u {vdd})

* 2 MHz clock, reset and test mode through their source impedance
vclock clock_src 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclock clock_src clk 1k
vreset reset_src 0 pwl(0 0 {t_release} 0 {t_release+1n} {vdd})
rreset reset_src rst_n 1k
vtestmode testmode_src 0 pwl(0 0 1u 0 1.001u {vdd})
rtestmode testmode_src test_mode 1k

xsequencer vdd clk rst_n test_mode ret sel0 sel1 sel2 sel3 sh0 sh1 sh2 sh3 rd0 rd1 rd2 rd3
+ tstep valid lane0 lane1 test sequencer_cosim

* switch driver inputs
cret ret 0 5f
csel0 sel0 0 5f
csh0 sh0 0 5f
crd0 rd0 0 5f
cvalid valid 0 5f

* test injector on tstep, with Ctest to a virtual ground held by the bench
vtest_source vtest_src 0 1.0
rtest vtest_src vtest 1k
vground ground_src 0 0.4
rground ground_src sum 1k
xinjector vdd 0 vtest tbot tstep test_injector
xctest sum tbot sky130_fd_pr__cap_mim_m3_1 w=13.2 l=13.2

.control
set num_threads=1
save v(vdd) v(ret) v(sh0) v(rd0) v(valid) v(tstep) v(tbot) v(sel0) v(sel1) v(lane0) v(test)
tran 5n 46u 0 20n

* first edges after release
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran ret_fall when v(ret)=$&half fall=1
meas tran sel0_fall when v(sel0)=$&half fall=1
meas tran sh0_fall when v(sh0)=$&half fall=1
meas tran rd0_rise when v(rd0)=$&half rise=1
meas tran valid_rise when v(valid)=$&half rise=1
meas tran tstep_rise when v(tstep)=$&half rise=1
meas tran tstep_fall when v(tstep)=$&half fall=1
meas tran tbot_high find v(tbot) at=20.4u
meas tran tbot_low find v(tbot) at=21.0u
let ret_fall_us = 1e6 * ret_fall
let sel0_fall_us = 1e6 * sel0_fall
let sh0_fall_us = 1e6 * sh0_fall
let rd0_rise_us = 1e6 * rd0_rise
let valid_rise_us = 1e6 * valid_rise
let tstep_rise_us = 1e6 * tstep_rise
let tstep_fall_us = 1e6 * tstep_fall
print ret_fall_us sel0_fall_us sh0_fall_us rd0_rise_us valid_rise_us tstep_rise_us tstep_fall_us
.endc

.end
