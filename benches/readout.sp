nevctia readout: full-scale lanes before a dark lane, with the other lanes dark and then full scale

.include spice/integrator.spice
.include spice/channel.spice
.include benches/sequencer.spice
.include benches/fixture.spice

.param t_release=10.25u t0=11.5u frame=32u slot=8u
.param tint=7u cint=3.5p vtest_v=1.0
.param test_on=0 test_start=1u test_stop=2u
.param ifull=400n

* frame 0 dark; frame 1 lane 0 full; frame 2 lanes 0, 2 and 3 full; frame 3 lane 0 after a full lane 3
ipd0 in0 0 pwl(0 0 {t0+frame-4u} 0 {t0+frame-4u+10n} {ifull})
ipd1 in1 0 0
ipd2 in2 0 pwl(0 0 {t0+2*frame+12u} 0 {t0+2*frame+12u+10n} {ifull})
ipd3 in3 0 pwl(0 0 {t0+2*frame+20u} 0 {t0+2*frame+20u+10n} {ifull})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply)
tran 5n 124u 0 20n uic
wrdata channel.txt out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply)
.endc
.end
