OTA open-loop DC gain over the output range, in the drawn core, bench bias current

vsupply vdd 0 {vdd}

* 10 uA drawn out of the reference diode, as the bias block does
iref ib_ota 0 10u

.include spice/integrator.spice

vref_source vref_src 0 0.4
rref vref_src vref 1k
vpark_source vpark_src 0 0.4
rpark vpark_src vpark 1k
cpd0 in0 0 1p
cpd1 in1 0 1p
cpd2 in2 0 1p
cpd3 in3 0 1p

* integrating lane 0 with the reset open, so the comparator gate is the only other load on out
vhigh high 0 {vdd}
rret 0 ret 2k
rsel0 high sel0 2k
rsel1 0 sel1 2k
rsel2 0 sel2 2k
rsel3 0 sel3 2k
xintegrator vdd 0 in0 in1 in2 in3 vref vpark tbot out sel0 sel1 sel2 sel3 ret ib_ota trip integrator
rtbot tbot 0 1k

* hold capacitor load
xhold out 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* output servo
* The error integrator has a time constant of 1e6 s, so the loop is closed at DC
* and open at the 1 Hz measurement point.
vtarget target 0 0.8
eerror error 0 out target 1
rerror error error_lp 1e9
cerror error_lp 0 1e-3
eservo servo vref error_lp 0 1
vac xintegrator.sum servo dc 0 ac 1

.control
set num_threads=1
let levels = vector(17)*0.05 + 0.4
let gains = vector(17)
let index = 0
while index < 17
  let level = levels[index]
  alter vtarget dc = $&level
  ac lin 1 1 1
  let gains[index] = db(mag(v(out)))
  destroy
  let index = index + 1
end

let gain_min_db = vecmin(gains)
let gain_0p4_db = gains[0]
let gain_1p2_db = gains[16]
echo gain_min_db = $&gain_min_db
echo gain_0p4_db = $&gain_0p4_db
echo gain_1p2_db = $&gain_1p2_db
.endc

.end
