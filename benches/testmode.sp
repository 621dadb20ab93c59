nevctia testmode: a dark frame, then a test-mode frame

.include spice/integrator.spice
.include spice/channel.spice
.include benches/sequencer.spice
.include benches/fixture.spice

.param t_release=10.25u t0=11.5u frame=32u slot=8u
.param tint=7u cint=3.5p vtest_v=1.0

* test mode asked for during lane 3's slot of frame 0 and dropped during lane 3's slot of frame 1
.param test_on=1 test_start={t0+24u} test_stop={t0+frame+24u}

ipd0 in0 0 0
ipd1 in1 0 0
ipd2 in2 0 0
ipd3 in3 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply)
tran 5n 84u 0 20n uic
wrdata channel.txt out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply)
.endc
.end
