nevctia over-range stop in the integrator core, for the model's trip level and delay

* The integrator core integrates lane 0 with its tracking hold on the output, on fixed
* control waveforms with 1 ns edges through 2 kOhm. A dark slot gives the select pedestal,
* and lanes at twice and six times full scale are stopped by the comparator. The model
* stops a lane one trip delay after its output reaches the trip level and adds the select
* pedestal, so the two stopped levels and their ramp slopes give both figures.
.include spice/integrator.spice

.param ilane=0

vsupply vdd 0 pwl(0 0 1u {vdd})
vref_source vref_src 0 0.4
rref vref_src vref 1k
vpark_source vpark_src 0 0.4
rpark vpark_src vpark 1k
xbias vdd 0 ib_ota ib_buf bias
xbuffer_diode ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

ipd0 in0 0 {ilane}
cpd0 in0 0 1p
cpd1 in1 0 1p
cpd2 in2 0 1p
cpd3 in3 0 1p

* control lines
vret ret_src 0 pwl(0 0 1u {vdd} 10u {vdd} 10.001u 0)
rret ret_src ret 2k
vsel0 sel0_src 0 pwl(0 0 9.5u 0 9.501u {vdd} 17u {vdd} 17.001u 0)
rsel0 sel0_src sel0 2k
vhigh high 0 {vdd}
rsh0 high sh0 2k

xintegrator vdd 0 in0 in1 in2 in3 vref vpark 0 out sel0 0 0 0 ret ib_ota trip integrator
xhold0 vdd 0 out bus sh0 0 sample_hold
cbus bus 0 39f
cwire_out out 0 23f

.control
set num_threads=1
save out

* dark slot, for the select pedestal
tran 5n 18u 0 5n
meas tran before_v find v(out) at=16.95u
meas tran after_v find v(out) at=17.45u
let pedestal = after_v - before_v
set pedestal_v = $&pedestal
destroy

* twice full scale
alterparam ilane = 0.8e-6
reset
tran 5n 18u 0 2n
meas tran low_a find v(out) at=10.5u
meas tran low_b find v(out) at=11.5u
meas tran low_stop find v(out) at=16.9u
let low_slope = (low_b - low_a)/1e-6
set low_stop_v = $&low_stop
set low_slope_v = $&low_slope
destroy

* six times full scale
alterparam ilane = 2.4e-6
reset
tran 5n 18u 0 2n
meas tran high_a find v(out) at=10.3u
meas tran high_b find v(out) at=10.6u
meas tran high_stop find v(out) at=16.9u
let high_slope = (high_b - high_a)/0.3e-6

let pedestal = $pedestal_v
let low_stop = $low_stop_v
let low_slope = $low_slope_v
let delay = (high_stop - low_stop)/(high_slope - low_slope)
let level = low_stop - low_slope*delay - pedestal
echo "select_pedestal_v = $&pedestal"
echo "trip_v = $&level"
echo "trip_delay_s = $&delay"
.endc
.end
