nevctia over-range comparator on output ramps, for the model's trip level and delay

* The comparator takes its bias from the OTA's reference diode, so the bias block and an
* OTA stand beside it. The summing node sits at vref, as after the integrator has settled,
* and the output ramps slowly through the trip level and then at the rise of a lane at
* twice full scale. The level and the delay follow from the two crossings.
.param slope_slow=0.02e6 slope_fast=0.2286e6 start_v=1.1
.param t_slow={(vdd - 0.05 - start_v)/slope_slow} t_fast={(vdd - 0.05 - start_v)/slope_fast}

vsupply vdd 0 {vdd}
vref vref 0 0.4
vsum sum 0 0.4
xbias vdd 0 ib_ota ib_buf bias
xota vdd 0 vref vref ota_out ib_ota ota
xbuffer_diode ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58
vhalf half 0 {vdd/2}

* cleared, slow ramp, cleared again, fast ramp
vret ret 0 pwl(0 {vdd} 2u {vdd} 2.001u 0 {3u+t_slow} 0 {3u+t_slow+1n} {vdd} {6u+t_slow} {vdd} {6u+t_slow+1n} 0)
vout out 0 pwl(0 {start_v} 3u {start_v} {3u+t_slow} {vdd-0.05} {4u+t_slow} {start_v} {7u+t_slow} {start_v} {7u+t_slow+t_fast} {vdd-0.05})
xover vdd 0 out sum vref ret ib_ota run trip overrange
crun run 0 20f

.control
set num_threads=1
tran 1n 60u 0 1n
meas tran time_slow when v(run)=v(half) fall=1
meas tran time_fast when v(run)=v(half) fall=2
meas tran level_slow find v(out) at=time_slow
let before_slow = time_slow - 100e-9
meas tran back_slow find v(out) at=before_slow
let slope_slow = (level_slow - back_slow)/100e-9
meas tran level_fast find v(out) at=time_fast
let before_fast = time_fast - 100e-9
meas tran back_fast find v(out) at=before_fast
let slope_fast = (level_fast - back_fast)/100e-9
let delay = (level_fast - level_slow)/(slope_fast - slope_slow)
let level = level_slow - slope_slow*delay
echo "trip_v = $&level"
echo "trip_delay_s = $&delay"
.endc
.end
