nevctia overrange: twelve lane currents from 0.9 to 10 times full scale, each read after the next dimmer one

.include spice/integrator.spice
.include spice/channel.spice
.include benches/sequencer.spice
.include benches/fixture.spice

.param t_release=10.25u t0=11.5u frame=32u slot=8u
.param vtest_v=1.0
.param test_on=0 test_start=1u test_stop=2u

* lane currents, lanes 0 to 3 of frames 1 to 3 in ascending order
* Point 1 is exactly full scale (400 nA) and point 6 twice full scale. The currents are nominal,
* because over-range is defined in current rather than in held volts.
.param ipoint0=0.36u ipoint1=0.40u ipoint2=0.44u ipoint3=0.48u
.param ipoint4=0.52u ipoint5=0.60u ipoint6=0.80u ipoint7=1.0u
.param ipoint8=1.6u ipoint9=2.4u ipoint10=3.2u ipoint11=4.0u

* lane k in frame n carries point 4(n-1)+k, changed in the middle of the slot before its own
* Frame 0 carries point 0 on every lane, so that point 0 is read after a lit lane. Its
* currents start once the supply is up, because a current drawn from an unpowered lane pin
* has no operating point.
ipd0 in0 0 pwl(0 0 2u 0 {2u+10n} {ipoint0}
+ {t0+2*frame-4u} {ipoint0} {t0+2*frame-4u+10n} {ipoint4}
+ {t0+3*frame-4u} {ipoint4} {t0+3*frame-4u+10n} {ipoint8})
ipd1 in1 0 pwl(0 0 2u 0 {2u+10n} {ipoint0}
+ {t0+frame+4u} {ipoint0} {t0+frame+4u+10n} {ipoint1}
+ {t0+2*frame+4u} {ipoint1} {t0+2*frame+4u+10n} {ipoint5}
+ {t0+3*frame+4u} {ipoint5} {t0+3*frame+4u+10n} {ipoint9})
ipd2 in2 0 pwl(0 0 2u 0 {2u+10n} {ipoint0}
+ {t0+frame+12u} {ipoint0} {t0+frame+12u+10n} {ipoint2}
+ {t0+2*frame+12u} {ipoint2} {t0+2*frame+12u+10n} {ipoint6}
+ {t0+3*frame+12u} {ipoint6} {t0+3*frame+12u+10n} {ipoint10})
ipd3 in3 0 pwl(0 0 2u 0 {2u+10n} {ipoint0}
+ {t0+frame+20u} {ipoint0} {t0+frame+20u+10n} {ipoint3}
+ {t0+2*frame+20u} {ipoint3} {t0+2*frame+20u+10n} {ipoint7}
+ {t0+3*frame+20u} {ipoint7} {t0+3*frame+20u+10n} {ipoint11})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply)
* a 4 ns step, because the instant at which the comparator trips sets a stopped lane's
* level, and a 20 ns step moved the readings by several millivolts
tran 2n 147.5u 0 4n uic
wrdata channel.txt out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply)
.endc
.end
