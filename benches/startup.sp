nevctia bias start-up with 1 us and 1 ms supply ramps

.include $ROOT/spice/bias.spice

.param ramp_fast=1u ramp_slow=1m

* fast ramp
vsupply_fast vdd_fast 0 pwl(0 0 {ramp_fast} {vdd})
xbias_fast vdd_fast 0 ota_fast buf_fast bias
vmeter_ota_fast vdd_fast ota_fast_s 0
vmeter_buf_fast vdd_fast buf_fast_s 0
xload_ota_fast ota_fast ota_fast ota_fast_s vdd_fast sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf_fast buf_fast buf_fast buf_fast_s vdd_fast sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slow ramp
vsupply_slow vdd_slow 0 pwl(0 0 {ramp_slow} {vdd})
xbias_slow vdd_slow 0 ota_slow buf_slow bias
vmeter_ota_slow vdd_slow ota_slow_s 0
vmeter_buf_slow vdd_slow buf_slow_s 0
xload_ota_slow ota_slow ota_slow ota_slow_s vdd_slow sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_buf_slow buf_slow buf_slow buf_slow_s vdd_slow sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save v(vdd_fast) v(vdd_slow) i(vsupply_fast) i(vmeter_ota_fast) i(vmeter_buf_fast) i(vmeter_ota_slow) i(vmeter_buf_slow)
tran 5n 1.05m 0 20n

* supply at 90 %
let v90 = 0.9 * v(vdd_fast)[length(v(vdd_fast)) - 1]
meas tran fast_t90 when v(vdd_fast)=$&v90 rise=1
meas tran slow_t90 when v(vdd_slow)=$&v90 rise=1

* last rise through half the designed current
let ib_half = 5u
meas tran fast_ota_half when i(vmeter_ota_fast)=$&ib_half rise=last
meas tran fast_buf_half when i(vmeter_buf_fast)=$&ib_half rise=last
meas tran slow_ota_half when i(vmeter_ota_slow)=$&ib_half rise=last
meas tran slow_buf_half when i(vmeter_buf_slow)=$&ib_half rise=last

* final currents
meas tran ib_ota_fast find i(vmeter_ota_fast) at=1.04m
meas tran ib_buf_fast find i(vmeter_buf_fast) at=1.04m
meas tran ib_ota_slow find i(vmeter_ota_slow) at=1.04m
meas tran ib_buf_slow find i(vmeter_buf_slow) at=1.04m
meas tran idd_fast find i(vsupply_fast) at=1.04m

* a bias that is already running at 90 % counts as zero
* one that ends below half its current never started, and gets a start time of one second
let stuck_fast = min(ib_ota_fast, ib_buf_fast) lt ib_half
let stuck_slow = min(ib_ota_slow, ib_buf_slow) lt ib_half
let start_fast = max(fast_ota_half, fast_buf_half) - fast_t90
let start_slow = max(slow_ota_half, slow_buf_half) - slow_t90
let start_1us_us = 1e6 * (max(start_fast, 0) + stuck_fast)
let start_1ms_us = 1e6 * (max(start_slow, 0) + stuck_slow)
let start_us = max(start_1us_us, start_1ms_us)
print start_1us_us start_1ms_us start_us

let ib_ua = 1e6 * ib_ota_fast
let ib_buf_ua = 1e6 * ib_buf_fast
let ib_1ms_ua = 1e6 * ib_ota_slow
let supply_ua = -1e6 * idd_fast
let core_ua = supply_ua - ib_ua - ib_buf_ua
print ib_ua ib_buf_ua ib_1ms_ua supply_ua core_ua
.endc

.end
