nevctia linearity: twelve lane currents from 0 to 500 nA over three frames

.include spice/integrator.spice
.include spice/channel.spice
.include benches/sequencer.spice
.include benches/fixture.spice

.param t_release=10.25u t0=11.5u frame=32u slot=8u
.param tint=7u cint=3.5p vtest_v=1.0
.param test_on=0 test_start=1u test_stop=2u
.param ipoint0=0 ipoint1=60n ipoint2=120n ipoint3=200n
.param ipoint4=280n ipoint5=340n ipoint6=380n ipoint7=410n
.param ipoint8=440n ipoint9=460n ipoint10=480n ipoint11=500n

* lane k in frame n carries ipoint(4n+k), changed in the middle of the slot before its own;
* the first values start once the supply is up, because a current drawn from an unpowered
* lane pin has no operating point
ipd0 in0 0 pwl(0 0 2u 0 {2u+10n} {ipoint0} {t0+frame-4u} {ipoint0} {t0+frame-4u+10n} {ipoint4} {t0+2*frame-4u} {ipoint4} {t0+2*frame-4u+10n} {ipoint8})
ipd1 in1 0 pwl(0 0 2u 0 {2u+10n} {ipoint1} {t0+frame+4u} {ipoint1} {t0+frame+4u+10n} {ipoint5} {t0+2*frame+4u} {ipoint5} {t0+2*frame+4u+10n} {ipoint9})
ipd2 in2 0 pwl(0 0 2u 0 {2u+10n} {ipoint2} {t0+frame+12u} {ipoint2} {t0+frame+12u+10n} {ipoint6} {t0+2*frame+12u} {ipoint6} {t0+2*frame+12u+10n} {ipoint10})
ipd3 in3 0 pwl(0 0 2u 0 {2u+10n} {ipoint3} {t0+frame+20u} {ipoint3} {t0+frame+20u+10n} {ipoint7} {t0+2*frame+20u} {ipoint7} {t0+2*frame+20u+10n} {ipoint11})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply)
tran 5n 116u 0 20n uic
wrdata channel.txt out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply)
.endc
.end
