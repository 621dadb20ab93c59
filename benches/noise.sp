nevctia noise: held-output noise estimate from .noise at the reset and sample operating points plus kT/C terms

.include spice/integrator.spice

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

* static sequencer lines: lane 0 selected, its hold tracking and on the bus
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

xbias vdd 0 ib_ota ib_buf bias
xintegrator vdd 0 in0 in1 in2 in3 vref vpark tbot out_int sel0 sel1 sel2 sel3 ret ib_ota integrator
xinjector vdd 0 vtest tbot tstep test_injector
xhold0 vdd 0 out_int bus sh0 rd0 sample_hold
xhold1 vdd 0 out_int bus sh1 rd1 sample_hold
xhold2 vdd 0 out_int bus sh2 rd2 sample_hold
xhold3 vdd 0 out_int bus sh3 rd3 sample_hold
xbuffer vdd 0 bus out ib_buf buffer
cwire_bus bus 0 40f
cadc out 0 2p

* noiseless DC path across Cint through the selected lane, so that the integrate state has an
* operating point; its corner lies near 5 Hz, far below the band that is integrated
rdc in0 out_int 10g noisy=0

.control
set num_threads=1
option sparse
let kt = 1.380649e-23*300.15

* Cint, and the summing node's photodiode, Ctest and wires
let cint = 3.5e-12
let cin = 1.42e-12

* reset: noise on the integrator output is frozen on the summing node when reset opens
noise v(out_int) vref_source dec 20 1k 1g

* sample state: OTA, switches, references, the hold's own kT/C and the buffer, at OUT
alter vret dc=0
noise v(out) vref_source dec 20 1k 1g

let reset_uv = 1e6*noise2.onoise_total*cin/cint
let sample_out_uv = 1e6*noise4.onoise_total

* kT/C terms
* the hold's kT/2pF is not added, because the sample switch's noise on the hold is part of
* the sample-state run
let ktc_reset_uv = 1e6*sqrt(kt*(cint+cin))/cint
let ktc_diode_uv = 1e6*sqrt(kt*1e-12)/cint

let held_uv = sqrt(reset_uv^2 + sample_out_uv^2 + ktc_reset_uv^2 + ktc_diode_uv^2)
echo "reset_frozen_uv = $&reset_uv"
echo "sample_out_uv = $&sample_out_uv"
echo "ktc_reset_uv = $&ktc_reset_uv"
echo "ktc_diode_uv = $&ktc_diode_uv"
echo "held_uv = $&held_uv"
.endc
.end
