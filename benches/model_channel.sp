nevctia model agreement: a dark frame, a test-mode frame, 100 to 400 nA on lanes 0 to 3, then lane 0 at twice full scale

.include spice/integrator.spice
.include spice/channel.spice
.include benches/sequencer.spice
.include benches/fixture.spice

.param t_release=10.25u t0=11.5u frame=32u slot=8u
.param tint=7u cint=3.5p vtest_v=1.0
.param ilane0=100n ilane1=200n ilane2=300n ilane3=400n iover=800n

* each lane's current steps in the middle of the slot before its own
* Frame 1 is in test mode with lane 1 at 200 nA and the others dark, and test_start and
* test_stop fall in the middle of lane 3's slot of frames 0 and 1. Frame 2 holds the five
* currents, and lane 0 goes to twice full scale in frame 3.
.param test_on=1 test_start=39.5u test_stop=71.5u
ipd0 in0 0 pwl(0 0 {t0+2*frame-4u} 0 {t0+2*frame-4u+10n} {ilane0} {t0+3*frame-4u} {ilane0}
+ {t0+3*frame-4u+10n} {iover})
ipd1 in1 0 pwl(0 0 {t0+frame+4u} 0 {t0+frame+4u+10n} {ilane1})
ipd2 in2 0 pwl(0 0 {t0+2*frame+12u} 0 {t0+2*frame+12u+10n} {ilane2})
ipd3 in3 0 pwl(0 0 {t0+2*frame+20u} 0 {t0+2*frame+20u+10n} {ilane3})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply)
tran 5n 148u 0 20n uic
wrdata channel.txt out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply)
.endc
.end
