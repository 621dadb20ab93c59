nevctia one lane slot on fixed control waveforms, for the model's integrator, hold and buffer parameters

* Lane 0 is reset and selected, integrates for 7 us, and is sampled while it is read.
* Hold 1 keeps the reset level on the bus until lane 0's read starts, so the buffer
* makes a full step there. Every control line has 1 ns edges and 2 kOhm, as from the sequencer.

.include spice/integrator.spice
.include spice/channel.spice

.param ilane=0 test_on=0 vtest_v=1.0

vsupply vdd 0 pwl(0 0 1u {vdd})

vref_source vref_src 0 0.4
rref vref_src vref 1k
vpark_source vpark_src 0 0.4
rpark vpark_src vpark 1k
vtest_source vtest_src 0 {vtest_v}
rtest vtest_src vtest 1k

ipd0 in0 0 {ilane}
cpd0 in0 0 1p
cpd1 in1 0 1p
cpd2 in2 0 1p
cpd3 in3 0 1p

* control lines
vret ret_src 0 pwl(0 0 1u {vdd} 10u {vdd} 10.001u 0 17.5u 0 17.501u {vdd})
rret ret_src ret 2k
vsel0 sel0_src 0 pwl(0 0 9.5u 0 9.501u {vdd} 17u {vdd} 17.001u 0)
rsel0 sel0_src sel0 2k
vsh0 sh0_src 0 pwl(0 0 1u {vdd} 17.5u {vdd} 17.501u 0)
rsh0 sh0_src sh0 2k
vrd0 rd0_src 0 pwl(0 0 15.5u 0 15.501u {vdd})
rrd0 rd0_src rd0 2k
vsh1 sh1_src 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
rsh1 sh1_src sh1 2k
vrd1 rd1_src 0 pwl(0 0 1u {vdd} 15.49u {vdd} 15.491u 0)
rrd1 rd1_src rd1 2k
vsh2 sh2_src 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
rsh2 sh2_src sh2 2k
vsh3 sh3_src 0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
rsh3 sh3_src sh3 2k
vtstep tstep_src 0 pwl(0 0 9.5u 0 9.501u {vdd*test_on} 10.5u {vdd*test_on} 10.501u 0)
rtstep tstep_src tstep 2k

xchannel vdd 0 in0 in1 in2 in3 vref vpark vtest out
+ ret sel0 0 0 0 sh0 sh1 sh2 sh3 rd0 rd1 0 0 tstep trip channel
cadc out 0 2p

.control
set num_threads=1
save out xchannel.out_int xchannel.bus
let currents = vector(3)
let currents[1] = 200e-9
let currents[2] = 400e-9
let index = 0

* dark, 200 nA and 400 nA
while index < 3
  let current = currents[index]
  alterparam ilane = $&current
  reset
  tran 5n 30u 0 10n
  meas tran reset_v find v(xchannel.out_int) at=9.95u
  meas tran start_v find v(xchannel.out_int) at=10.3u
  meas tran deselect_v find v(xchannel.out_int) at=16.95u
  meas tran end_v find v(xchannel.out_int) at=17.45u
  meas tran peak_v max v(xchannel.out_int) from=10u to=17.5u
  meas tran held_start_v find v(xchannel.bus) at=18.5u
  meas tran held_end_v find v(xchannel.bus) at=29.5u
  echo "slot_point $&current $&reset_v $&start_v $&deselect_v $&end_v $&peak_v $&held_start_v $&held_end_v"
  if index = 2
    meas tran out_from find v(out) at=15.4u
    meas tran out_to find v(out) at=17.4u
    let out_63 = out_from + 0.632*(out_to - out_from)
    meas tran out_cross when v(out)=out_63 rise=1 from=15.5u
    let tau = out_cross - 15.501e-6
    echo "buffer_tau = $&tau"
  end
  destroy
  let index = index + 1
end

* test step with the lane dark
alterparam ilane = 0
alterparam test_on = 1
reset
tran 5n 18u 0 10n
meas tran test_end_v find v(xchannel.out_int) at=17.45u
echo "test_point $&test_end_v"
.endc
.end
