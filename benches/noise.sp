nevctia noise: held-output noise estimate from .noise in the reset, sample and read states plus kT/C terms

.include spice/integrator.spice
.include spice/channel.spice

.param cpd=1p

vsupply vdd 0 {vdd}
vref_source vref_src 0 0.4 ac 1
rref vref_src vref 1k
vpark_source vpark_src 0 0.4
rpark vpark_src vpark 1k
vtest_source vtest_src 0 0
rtest vtest_src vtest 1k
cpd0 in0 0 {cpd}
cpd1 in1 0 {cpd}
cpd2 in2 0 {cpd}
cpd3 in3 0 {cpd}

* static sequencer lines, altered per state
vret ret_src 0 {vdd}
rret ret_src ret 2k
vsel0 sel0 0 {vdd}
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsh0 sh0 0 {vdd}
vsh1 sh1 0 0
vsh2 sh2 0 0
vsh3 sh3 0 0
vrd0 rd0 0 {vdd}
vrd1 rd1 0 0
vrd2 rd2 0 0
vrd3 rd3 0 0
vtstep tstep 0 0

xchannel vdd 0 in0 in1 in2 in3 vref vpark vtest out
+ ret sel0 sel1 sel2 sel3 sh0 sh1 sh2 sh3 rd0 rd1 rd2 rd3 tstep trip channel
cadc out 0 2p

* held level
* A noiseless 10 GOhm path across Cint gives the integrator an operating point with no
* lane selected, and iservo sets its output to the held level. The corner with Cint lies
* near 5 Hz. Both reach the summing node by its name in the channel's extraction, xchannel.xintegrator_sum. rquiet
* gives the bus, and a hold that is read but not driven, the same level.
rdc xchannel.xintegrator_sum xchannel.out_int 10g noisy=0
iservo xchannel.xintegrator_sum 0 0
rquiet xchannel.bus quiet 10g noisy=0
vquiet quiet 0 0.4

* array as simulated, for Cint
vprobe_sum probe_sum 0 0.4
vprobe_out probe_out 0 0.8 ac 1
vprobe_tbot probe_tbot 0 0
xarray_probe probe_sum probe_out probe_tbot cap_array

.control
set num_threads=1
option sparse
setplot const
let band_low_hz = 1
let band_high_hz = 10e9
let temp_c = $temp
let kt = 1.380649e-23*(temp_c + 273.15)
let cpd = @cpd0[capacitance]
let servo_r = 10e9
let supply = 0
let reset_noise = 0
let cint = 0
let cin = 0
let hold_uv = vector(3)
let buffer_uv = vector(3)
let index = 0
let target = 0
let servo = 0
let quiet = 0

* reset: integrator output noise, frozen on the summing node when reset opens
op
let const.supply = v(vdd)
noise v(xchannel.out_int) vref_source dec 20 $&band_low_hz $&band_high_hz
let const.reset_noise = onoise_total

* Cint, and Cin from the integrator's noise gain 1 + Cin/Cint with lane 0 selected
alter vret dc=0
ac lin 1 1k 1k
let const.cint = mag(i(vprobe_sum))/(2*pi*1e3)
let const.cin = const.cint*(real(v(xchannel.out_int)/v(vref)) - 1)

* kT/C of the reset and of the photodiode at deselect
setplot const
let reset_uv = 1e6*reset_noise*cin/cint
let ktc_reset_uv = 1e6*sqrt(kt*(cint + cin))/cint
let ktc_diode_uv = 1e6*sqrt(kt*cpd)/cint

* cycle 15, then the read of the same hold
* In cycle 15 the lane is deselected and its hold tracks the integrator output with the
* bus joined, so the hold node carries the OTA, switches, references and the hold's own
* kT/C when the sample switch opens. The read then adds the buffer's own noise and that
* of the read switch, with the hold floating.
alter vsel0 dc=0
foreach level 0.4 0.8 1.2
  setplot const
  let target = $level
  let servo = 0
  let quiet = $level
  alter vquiet dc=$level
  alter vsh0 dc=$&supply
  repeat 3
    alter iservo dc=$&servo
    op
    let const.servo = const.servo + (const.target - v(xchannel.out_int))/const.servo_r
  end
  alter iservo dc=$&servo
  noise v(xchannel.xhold0_hold) vref_source dec 20 $&band_low_hz $&band_high_hz
  let const.hold_uv[const.index] = 1e6*onoise_total

  alter vsh0 dc=0
  repeat 3
    op
    let const.quiet = const.quiet + const.target - v(xchannel.bus)
    alter vquiet dc=$&quiet
  end
  noise v(out) vref_source dec 20 $&band_low_hz $&band_high_hz
  let const.buffer_uv[const.index] = 1e6*onoise_total
  let const.index = const.index + 1
end

* totals
setplot const
let total_uv = sqrt(hold_uv^2 + buffer_uv^2 + reset_uv^2 + ktc_reset_uv^2 + ktc_diode_uv^2)
let held_uv = vecmax(total_uv)
let cint_pf = 1e12*cint
let cin_pf = 1e12*cin
let hold_0v4_uv = hold_uv[0]
let hold_0v8_uv = hold_uv[1]
let hold_1v2_uv = hold_uv[2]
let buffer_0v4_uv = buffer_uv[0]
let buffer_0v8_uv = buffer_uv[1]
let buffer_1v2_uv = buffer_uv[2]
let total_0v4_uv = total_uv[0]
let total_0v8_uv = total_uv[1]
let total_1v2_uv = total_uv[2]
echo "temp_c = $&temp_c"
echo "band_low_hz = $&band_low_hz"
echo "band_high_hz = $&band_high_hz"
echo "cint_pf = $&cint_pf"
echo "cin_pf = $&cin_pf"
echo "reset_frozen_uv = $&reset_uv"
echo "ktc_reset_uv = $&ktc_reset_uv"
echo "ktc_diode_uv = $&ktc_diode_uv"
echo "hold_0v4_uv = $&hold_0v4_uv"
echo "hold_0v8_uv = $&hold_0v8_uv"
echo "hold_1v2_uv = $&hold_1v2_uv"
echo "buffer_0v4_uv = $&buffer_0v4_uv"
echo "buffer_0v8_uv = $&buffer_0v8_uv"
echo "buffer_1v2_uv = $&buffer_1v2_uv"
echo "total_0v4_uv = $&total_0v4_uv"
echo "total_0v8_uv = $&total_0v8_uv"
echo "total_1v2_uv = $&total_1v2_uv"
echo "held_uv = $&held_uv"
.endc
.end
