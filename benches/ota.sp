OTA open-loop DC gain over the output range, in the channel in the integrate state

.include spice/integrator.spice
.include spice/channel.spice

* The whole channel sits in cycles 3 to 11 of lane 0's slot: reset open, lane 0
* selected, its hold tracking the integrator output, lane 3's hold on the bus. The
* servo drives the summing node inside the integrator, so the OTA sees the reset
* switch, the over-range comparator's gates, the array, the lane switches, the holds, the bus and the
* wire loads as it does in the channel.
vsupply vdd 0 {vdd}
vref_source vref_src 0 0.4
rref vref_src vref 1k
vpark_source vpark_src 0 0.4
rpark vpark_src vpark 1k
vtest_source vtest_src 0 1.0
rtest vtest_src vtest 1k
cpd0 in0 0 1p
cpd1 in1 0 1p
cpd2 in2 0 1p
cpd3 in3 0 1p

* static sequencer lines through 2 kOhm
vhigh high 0 {vdd}
rret 0 ret 2k
rsel0 high sel0 2k
rsel1 0 sel1 2k
rsel2 0 sel2 2k
rsel3 0 sel3 2k
rsh0 high sh0 2k
rsh1 0 sh1 2k
rsh2 0 sh2 2k
rsh3 0 sh3 2k
rrd0 0 rd0 2k
rrd1 0 rd1 2k
rrd2 0 rd2 2k
rrd3 high rd3 2k
rtstep 0 tstep 2k

xchannel vdd 0 in0 in1 in2 in3 vref vpark vtest out
+ ret sel0 sel1 sel2 sel3 sh0 sh1 sh2 sh3 rd0 rd1 rd2 rd3 tstep trip channel
cadc out 0 2p

* output servo
* The error integrator has a time constant of 1e6 s, so the loop is closed at DC
* and open at the 1 Hz measurement point.
vtarget target 0 0.8
eerror error 0 xchannel.out_int target 1
rerror error error_lp 1e9
cerror error_lp 0 1e-3
eservo servo vref error_lp 0 1
vac xchannel.xintegrator_sum servo dc 0 ac 1

.control
set num_threads=1
let levels = vector(27)*0.05 + 0.2
let gains = vector(27)
let ends = vector(2)
let index = 0
while index < 27
  let level = levels[index]
  alter vtarget dc = $&level
  ac lin 1 1 1
  let gains[index] = db(mag(v(xchannel.out_int)))
  let gain = gains[index]
  echo "ota_point $&level $&gain"
  destroy
  let index = index + 1
end

* the rows judge 0.4 to 1.2 V, and the model takes the whole table
let inside = gains[4,20]
let gain_min_db = vecmin(inside)
let gain_0p4_db = gains[4]
let gain_0p8_db = gains[12]
let gain_1p2_db = gains[20]
echo gain_min_db = $&gain_min_db
echo gain_0p4_db = $&gain_0p4_db
echo gain_0p8_db = $&gain_0p8_db
echo gain_1p2_db = $&gain_1p2_db

* ends of the linear range asked for at slow
alter vtarget dc = 0.35
ac lin 1 1 1
let ends[0] = db(mag(v(xchannel.out_int)))
destroy
alter vtarget dc = 1.32
ac lin 1 1 1
let ends[1] = db(mag(v(xchannel.out_int)))
destroy
let gain_0p35_db = ends[0]
let gain_1p32_db = ends[1]
echo gain_0p35_db = $&gain_0p35_db
echo gain_1p32_db = $&gain_1p32_db
.endc

.end
