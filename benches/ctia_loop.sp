CTIA loop gain opened at the OTA output in reset, integrate, read and sample

* the buffer around buffer_amp, which is the drawn cell
.include $ROOT/spice/buffer.spice

* One copy of the integrator core for each state. The copy repeats the
* integrator's netlist with a break between the OTA output and the rest of the
* loop, where a series voltage source and a shunt current source inject in turn.
* tests/test_ctia_loop.py keeps the copy in step with spice/integrator.spice.
.subckt ctia_open vdd ret sel sh rd_own rd_last out vinj_ac=0 iinj_ac=0 shift=0.4
xbias vdd 0 ib_ota ib_buf bias

vref_source vref_src 0 0.4
rref vref_src vref 1k
vpark_source vpark_src 0 0.4
rpark vpark_src vpark 1k
vtest_source vtest_src 0 1.0
rtest vtest_src vtest 1k

* integrator
xota vdd 0 vref sum ota_out ib_ota ota
xarray sum out tbot cap_array
xreset vdd 0 sum out ret_gate reset_switch
* the over-range latch is held cleared, so run stays high as in a slot before a trip
xover vdd 0 out sum vref vdd ib_ota run trip overrange
xlane0 vdd 0 in0 sum vpark sel_gate run lane_switch
xlane1 vdd 0 in1 sum vpark 0 run lane_switch
xlane2 vdd 0 in2 sum vpark 0 run lane_switch
xlane3 vdd 0 in3 sum vpark 0 run lane_switch
* core routes of sum and out, from the extracted core less its leaves
csum_wire sum 0 18f
cout_wire out 0 9f
xinjector vdd 0 vtest tbot 0 test_injector
cwire_tbot tbot 0 2f

* sequencer lines
rret ret ret_gate 2k
rsel sel sel_gate 2k
rsh sh sh_gate 2k
rrd_own rd_own rd_own_gate 2k
rrd_last rd_last rd_last_gate 2k

* photodiodes
ipd0 in0 0 dc 200n
cpd0 in0 0 1p
cpd1 in1 0 1p
cpd2 in2 0 1p
cpd3 in3 0 1p

* holds, bus and buffer as in the channel
* Hold 0 belongs to the lane being integrated and hold 3 to the lane read out
* meanwhile. The bus is kept near mid-range through 1 GOhm so that it has an
* operating point while no read switch joins it to the integrator output.
* top-level wiring of the drawn channel, from its extraction less the blocks' own
cwire_out_int out 0 23f
xhold0 vdd 0 out bus sh_gate rd_own_gate sample_hold
xhold1 vdd 0 out bus 0 0 sample_hold
xhold2 vdd 0 out bus 0 0 sample_hold
xhold3 vdd 0 out bus 0 rd_last_gate sample_hold
cwire_bus bus 0 39f
vbus_level bus_level 0 0.8
rbus_level bus_level bus 1g
xbuffer vdd 0 bus adc ib_buf buffer
cwire_out adc 0 5f
cadc adc 0 2p

* loop break
vinj out ota_out dc 0 ac {vinj_ac}
iinj 0 ota_out dc 0 ac {iinj_ac}

* DC path for the operating point
* The 1 MH inductor closes the loop at DC only and puts the output at
* shift above the summing node, so the integrating states have a defined bias.
lservo out servo_l 1e6
rservo servo_l servo 1m
vshift servo sum dc {shift}
.ends ctia_open

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}

* cycle 0: reset, lane and hold selected, the last lane read
xreset_state vdd high high high 0 high out_reset ctia_open shift=0

* cycles 1 to 12: integrating
xintegrate_state vdd 0 high high 0 high out_integrate ctia_open shift=0.4

* cycles 13 and 14: integrating with the bus joined
xread_state vdd 0 high high high 0 out_read ctia_open shift=0.4

* cycle 15: the lane is deselected and the bus joins its hold, so the summing
* node carries the least capacitance and the output the most
xsample_state vdd 0 0 high high 0 out_sample ctia_open shift=0.4

* The hold decouples from the output above its switch's RC corner, and the sample switch
* is most resistive between 0.85 and 0.95 V, by corner, so the sample state is also taken
* at 0.5, 0.85, 0.9, 0.95 and 1.2 V.
xsample_low vdd 0 0 high high 0 out_sample_low ctia_open shift=0.1
xsample_mid vdd 0 0 high high 0 out_sample_mid ctia_open shift=0.45
xsample_upper vdd 0 0 high high 0 out_sample_upper ctia_open shift=0.5
xsample_top vdd 0 0 high high 0 out_sample_top ctia_open shift=0.55
xsample_high vdd 0 0 high high 0 out_sample_high ctia_open shift=0.8

* a lane stopped at the over-range level: parked, its hold tracking, the last lane read
* The output sits 0.25 V below VDD, near where a stopped lane's output settles, with the
* OTA's output stack near triode.
xstopped vdd 0 0 high 0 high out_stopped ctia_open shift={vdd-0.65}

.control
set num_threads=1

* voltage injection
alterparam ctia_open vinj_ac = 1
alterparam ctia_open iinj_ac = 0
reset
ac dec 40 10k 1g
let tv_reset = -v(xreset_state.ota_out)/v(out_reset)
let tv_integrate = -v(xintegrate_state.ota_out)/v(out_integrate)
let tv_read = -v(xread_state.ota_out)/v(out_read)
let tv_sample = -v(xsample_state.ota_out)/v(out_sample)
let tv_sample_low = -v(xsample_low.ota_out)/v(out_sample_low)
let tv_sample_mid = -v(xsample_mid.ota_out)/v(out_sample_mid)
let tv_sample_upper = -v(xsample_upper.ota_out)/v(out_sample_upper)
let tv_sample_top = -v(xsample_top.ota_out)/v(out_sample_top)
let tv_sample_high = -v(xsample_high.ota_out)/v(out_sample_high)
let tv_stopped = -v(xstopped.ota_out)/v(out_stopped)

* current injection
alterparam ctia_open vinj_ac = 0
alterparam ctia_open iinj_ac = 1
reset
ac dec 40 10k 1g
let ti_reset = (1 + i(v.xreset_state.vinj))/(-i(v.xreset_state.vinj))
let ti_integrate = (1 + i(v.xintegrate_state.vinj))/(-i(v.xintegrate_state.vinj))
let ti_read = (1 + i(v.xread_state.vinj))/(-i(v.xread_state.vinj))
let ti_sample = (1 + i(v.xsample_state.vinj))/(-i(v.xsample_state.vinj))
let ti_sample_low = (1 + i(v.xsample_low.vinj))/(-i(v.xsample_low.vinj))
let ti_sample_mid = (1 + i(v.xsample_mid.vinj))/(-i(v.xsample_mid.vinj))
let ti_sample_upper = (1 + i(v.xsample_upper.vinj))/(-i(v.xsample_upper.vinj))
let ti_sample_top = (1 + i(v.xsample_top.vinj))/(-i(v.xsample_top.vinj))
let ti_sample_high = (1 + i(v.xsample_high.vinj))/(-i(v.xsample_high.vinj))
let ti_stopped = (1 + i(v.xstopped.vinj))/(-i(v.xstopped.vinj))

* loop gain from both injections
let tv_reset = ac1.tv_reset
let tv_integrate = ac1.tv_integrate
let tv_read = ac1.tv_read
let tv_sample = ac1.tv_sample
let tv_sample_low = ac1.tv_sample_low
let tv_sample_mid = ac1.tv_sample_mid
let tv_sample_upper = ac1.tv_sample_upper
let tv_sample_top = ac1.tv_sample_top
let tv_sample_high = ac1.tv_sample_high
let tv_stopped = ac1.tv_stopped
let t_reset = (tv_reset*ti_reset - 1)/(tv_reset + ti_reset + 2)
let t_integrate = (tv_integrate*ti_integrate - 1)/(tv_integrate + ti_integrate + 2)
let t_read = (tv_read*ti_read - 1)/(tv_read + ti_read + 2)
let t_sample = (tv_sample*ti_sample - 1)/(tv_sample + ti_sample + 2)
let t_sample_low = (tv_sample_low*ti_sample_low - 1)/(tv_sample_low + ti_sample_low + 2)
let t_sample_mid = (tv_sample_mid*ti_sample_mid - 1)/(tv_sample_mid + ti_sample_mid + 2)
let t_sample_upper = (tv_sample_upper*ti_sample_upper - 1)/(tv_sample_upper + ti_sample_upper + 2)
let t_sample_top = (tv_sample_top*ti_sample_top - 1)/(tv_sample_top + ti_sample_top + 2)
let t_sample_high = (tv_sample_high*ti_sample_high - 1)/(tv_sample_high + ti_sample_high + 2)
let t_stopped = (tv_stopped*ti_stopped - 1)/(tv_stopped + ti_stopped + 2)
let db_reset = db(t_reset)
let db_integrate = db(t_integrate)
let db_read = db(t_read)
let db_sample = db(t_sample)
let db_sample_low = db(t_sample_low)
let db_sample_mid = db(t_sample_mid)
let db_sample_upper = db(t_sample_upper)
let db_sample_top = db(t_sample_top)
let db_sample_high = db(t_sample_high)
let db_stopped = db(t_stopped)
let ph_reset = 180/pi*cph(t_reset)
let ph_integrate = 180/pi*cph(t_integrate)
let ph_read = 180/pi*cph(t_read)
let ph_sample = 180/pi*cph(t_sample)
let ph_sample_low = 180/pi*cph(t_sample_low)
let ph_sample_mid = 180/pi*cph(t_sample_mid)
let ph_sample_upper = 180/pi*cph(t_sample_upper)
let ph_sample_top = 180/pi*cph(t_sample_top)
let ph_sample_high = 180/pi*cph(t_sample_high)
let ph_stopped = 180/pi*cph(t_stopped)

meas ac f_reset when db_reset=0 fall=1
meas ac f_integrate when db_integrate=0 fall=1
meas ac f_read when db_read=0 fall=1
meas ac f_sample when db_sample=0 fall=1
meas ac f_sample_low when db_sample_low=0 fall=1
meas ac f_sample_mid when db_sample_mid=0 fall=1
meas ac f_sample_upper when db_sample_upper=0 fall=1
meas ac f_sample_top when db_sample_top=0 fall=1
meas ac f_sample_high when db_sample_high=0 fall=1
meas ac f_stopped when db_stopped=0 fall=1
meas ac phase_reset find ph_reset at=f_reset
meas ac phase_integrate find ph_integrate at=f_integrate
meas ac phase_read find ph_read at=f_read
meas ac phase_sample find ph_sample at=f_sample
meas ac phase_sample_low find ph_sample_low at=f_sample_low
meas ac phase_sample_mid find ph_sample_mid at=f_sample_mid
meas ac phase_sample_upper find ph_sample_upper at=f_sample_upper
meas ac phase_sample_top find ph_sample_top at=f_sample_top
meas ac phase_sample_high find ph_sample_high at=f_sample_high
meas ac phase_stopped find ph_stopped at=f_stopped

let pm_reset_deg = 180 + phase_reset
let pm_integrate_deg = 180 + phase_integrate
let pm_read_deg = 180 + phase_read
let pm_sample_0p8_deg = 180 + phase_sample
let pm_sample_0p5_deg = 180 + phase_sample_low
let pm_sample_0p85_deg = 180 + phase_sample_mid
let pm_sample_1p2_deg = 180 + phase_sample_high
let pm_sample_0p9_deg = 180 + phase_sample_upper
let pm_sample_0p95_deg = 180 + phase_sample_top
let pm_sample_deg = min(min(min(pm_sample_0p8_deg, pm_sample_0p5_deg), min(pm_sample_0p85_deg, pm_sample_1p2_deg)), min(pm_sample_0p9_deg, pm_sample_0p95_deg))
let pm_stopped_deg = 180 + phase_stopped
let pm_deg = min(min(min(pm_reset_deg, pm_integrate_deg), min(pm_read_deg, pm_sample_deg)), pm_stopped_deg)
let ugf_reset_mhz = f_reset/1e6
let ugf_integrate_mhz = f_integrate/1e6
let ugf_read_mhz = f_read/1e6
let ugf_sample_mhz = f_sample/1e6
let dc_loop_gain_integrate_db = db_integrate[0]
echo pm_deg = $&pm_deg
echo pm_reset_deg = $&pm_reset_deg
echo pm_integrate_deg = $&pm_integrate_deg
echo pm_read_deg = $&pm_read_deg
echo pm_sample_deg = $&pm_sample_deg
echo pm_sample_0p5_deg = $&pm_sample_0p5_deg
echo pm_sample_0p8_deg = $&pm_sample_0p8_deg
echo pm_sample_0p85_deg = $&pm_sample_0p85_deg
echo pm_sample_0p9_deg = $&pm_sample_0p9_deg
echo pm_sample_0p95_deg = $&pm_sample_0p95_deg
echo pm_sample_1p2_deg = $&pm_sample_1p2_deg
echo pm_stopped_deg = $&pm_stopped_deg
echo ugf_reset_mhz = $&ugf_reset_mhz
echo ugf_integrate_mhz = $&ugf_integrate_mhz
echo ugf_read_mhz = $&ugf_read_mhz
echo ugf_sample_mhz = $&ugf_sample_mhz
echo loop_gain_10khz_integrate_db = $&dc_loop_gain_integrate_db
.endc

.end
