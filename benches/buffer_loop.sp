buffer loop gain in unity gain on the ADC load

* the loop is probed between out and inn of the open amplifier, once with a series
* voltage injection and once with a shunt current injection (Middlebrook's double
* injection), so the loading of inn on out stays in the result; each probe has its own
* input network because the large input gates couple inn back into inp

.include $ROOT/spice/buffer.spice

vsup vdd 0 {vdd}

* 0.4 V, voltage injection
vsrc_lv src_lv 0 0.4
rsrc_lv src_lv in_lv 1k
chold_lv in_lv 0 2p
xbias_lv vdd 0 vdd ib_lv bias
xamp_lv vdd 0 in_lv fb_lv out_lv ib_lv buffer_amp
vinj_lv fb_lv out_lv dc 0 ac 1
cadc_lv out_lv 0 2.03p

* 0.4 V, current injection
vsrc_li src_li 0 0.4
rsrc_li src_li in_li 1k
chold_li in_li 0 2p
xbias_li vdd 0 vdd ib_li bias
xamp_li vdd 0 in_li fb_li out_li ib_li buffer_amp
vshort_li fb_li out_li 0
iinj_li 0 out_li dc 0 ac 1
cadc_li out_li 0 2.03p

* 0.75 V, voltage injection
vsrc_mv src_mv 0 0.75
rsrc_mv src_mv in_mv 1k
chold_mv in_mv 0 2p
xbias_mv vdd 0 vdd ib_mv bias
xamp_mv vdd 0 in_mv fb_mv out_mv ib_mv buffer_amp
vinj_mv fb_mv out_mv dc 0 ac 1
cadc_mv out_mv 0 2.03p

* 0.75 V, current injection
vsrc_mi src_mi 0 0.75
rsrc_mi src_mi in_mi 1k
chold_mi in_mi 0 2p
xbias_mi vdd 0 vdd ib_mi bias
xamp_mi vdd 0 in_mi fb_mi out_mi ib_mi buffer_amp
vshort_mi fb_mi out_mi 0
iinj_mi 0 out_mi dc 0 ac 1
cadc_mi out_mi 0 2.03p

* 1.2 V, voltage injection
vsrc_hv src_hv 0 1.2
rsrc_hv src_hv in_hv 1k
chold_hv in_hv 0 2p
xbias_hv vdd 0 vdd ib_hv bias
xamp_hv vdd 0 in_hv fb_hv out_hv ib_hv buffer_amp
vinj_hv fb_hv out_hv dc 0 ac 1
cadc_hv out_hv 0 2.03p

* 1.2 V, current injection
vsrc_hi src_hi 0 1.2
rsrc_hi src_hi in_hi 1k
chold_hi in_hi 0 2p
xbias_hi vdd 0 vdd ib_hi bias
xamp_hi vdd 0 in_hi fb_hi out_hi ib_hi buffer_amp
vshort_hi fb_hi out_hi 0
iinj_hi 0 out_hi dc 0 ac 1
cadc_hi out_hi 0 2.03p

.control
set num_threads=1
op
ac dec 40 1 1g

* loop gain from the two injections
let tv_low = -v(out_lv)/v(fb_lv)
let ti_low = (1+i(vshort_li))/(-i(vshort_li))
let loop_low = (tv_low*ti_low-1)/(tv_low+ti_low+2)
let tv_high = -v(out_hv)/v(fb_hv)
let ti_high = (1+i(vshort_hi))/(-i(vshort_hi))
let loop_high = (tv_high*ti_high-1)/(tv_high+ti_high+2)
let tv_mid = -v(out_mv)/v(fb_mv)
let ti_mid = (1+i(vshort_mi))/(-i(vshort_mi))
let loop_mid = (tv_mid*ti_mid-1)/(tv_mid+ti_mid+2)
let mag_low = mag(loop_low)
let ph_low = 180/pi*cph(loop_low)
let mag_mid = mag(loop_mid)
let ph_mid = 180/pi*cph(loop_mid)
let mag_high = mag(loop_high)
let ph_high = 180/pi*cph(loop_high)

* crossover and margins
meas ac ugf_low when mag_low=1 fall=1
meas ac phase_low find ph_low when mag_low=1 fall=1
meas ac ugf_mid when mag_mid=1 fall=1
meas ac phase_mid find ph_mid when mag_mid=1 fall=1
meas ac ugf_high when mag_high=1 fall=1
meas ac phase_high find ph_high when mag_high=1 fall=1
meas ac gain_low find mag_low at=1
let dc_gain_db = 20*log10(gain_low)
let ugf_mhz = ugf_low/1e6
let ugf_mid_mhz = ugf_mid/1e6
let ugf_high_mhz = ugf_high/1e6
let pm_low_deg = 180+phase_low
let pm_mid_deg = 180+phase_mid
let pm_high_deg = 180+phase_high
let pm_deg = pm_low_deg
if pm_mid_deg < pm_deg
  let pm_deg = pm_mid_deg
end
if pm_high_deg < pm_deg
  let pm_deg = pm_high_deg
end
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "ugf_mid_mhz = $&ugf_mid_mhz"
echo "ugf_high_mhz = $&ugf_high_mhz"
echo "pm_low_deg = $&pm_low_deg"
echo "pm_mid_deg = $&pm_mid_deg"
echo "pm_high_deg = $&pm_high_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
