nevctia overload: lane 0 at ten times full scale beside dark lanes

.include spice/integrator.spice
.include spice/channel.spice
.include benches/sequencer.spice
.include benches/fixture.spice

.param t_release=10.25u t0=11.5u frame=32u slot=8u
.param tint=7u cint=3.5p vtest_v=1.0
.param test_on=0 test_start=1u test_stop=2u
.param iover=4u

* lane 0 loaded in frame 1 only
ipd0 in0 0 pwl(0 0 {t0+frame-4u} 0 {t0+frame-4u+10n} {iover} {t0+2*frame-4u} {iover} {t0+2*frame-4u+10n} 0)
ipd1 in1 0 0
ipd2 in2 0 0
ipd3 in3 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply)
* at most a 10 ns step, because at ss, 1.62 V, 95 C a 20 ns step made ngspice back up past
* the sequencer's time and stop with a time reversal in the Icarus shim
tran 5n 92u 0 10n uic
wrdata channel.txt out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply)
.endc
.end
