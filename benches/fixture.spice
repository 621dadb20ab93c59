* channel testbench fixture: supplies, references, photodiodes, ADC load and the sequencer

* supply ramp
vsupply vdd 0 pwl(0 0 1u {vdd})

* references through their source impedance
vref_source vref_src 0 0.4
rref vref_src vref 1k
vpark_source vpark_src 0 0.4
rpark vpark_src vpark 1k
vtest_source vtest_src 0 {vtest_v}
rtest vtest_src vtest 1k

* photodiode junctions; each bench adds its current sources ipd0 to ipd3
cpd0 in0 0 1p
cpd1 in1 0 1p
cpd2 in2 0 1p
cpd3 in3 0 1p

* 2 MHz bench clock with 1 ns edges
vclock clock_src 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclock clock_src clk 1k

* reset held until the bias has started
vreset reset_src 0 pwl(0 0 {t_release} 0 {t_release+1n} {vdd})
rreset reset_src rst_n 1k

* test mode request; each bench defines test_start and test_stop
vtestmode testmode_src 0 pwl(0 0 {test_start} 0 {test_start+1n} {vdd*test_on} {test_stop} {vdd*test_on} {test_stop+1n} 0)
rtestmode testmode_src test_mode 1k

xsequencer vdd clk rst_n test_mode trip ret sel0 sel1 sel2 sel3 sh0 sh1 sh2 sh3 rd0 rd1 rd2 rd3
+ tstep valid lane0 lane1 test over sequencer_cosim

xchannel vdd 0 in0 in1 in2 in3 vref vpark vtest out
+ ret sel0 sel1 sel2 sel3 sh0 sh1 sh2 sh3 rd0 rd1 rd2 rd3 tstep trip channel

* ADC sampling load
cadc out 0 2p
