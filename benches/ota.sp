OTA open-loop DC gain over the output range

vsupply vdd 0 {vdd}
vsense vdd vdd_ota 0

* bias block, its buffer line loaded by a pmos diode
xbias vdd 0 ib_ota ib_buf bias
xbufload ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

vref_source vref_src 0 0.4
rref vref_src vref 1k

xota vdd_ota 0 vref inn out ib_ota ota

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
vac inn servo dc 0 ac 1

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
  let gains[index] = db(mag(v(out)))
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
let ends[0] = db(mag(v(out)))
destroy
alter vtarget dc = 1.32
ac lin 1 1 1
let ends[1] = db(mag(v(out)))
destroy
let gain_0p35_db = ends[0]
let gain_1p32_db = ends[1]
echo gain_0p35_db = $&gain_0p35_db
echo gain_1p32_db = $&gain_1p32_db

alter vtarget dc = 0.8
op
let ota_idd_ua = i(vsense)*1e6
echo ota_idd_ua = $&ota_idd_ua
.endc

.end
