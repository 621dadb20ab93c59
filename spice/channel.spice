* nevctia channel: integrator, four sample-and-holds on one read bus, output buffer

.subckt channel vdd vss in0 in1 in2 in3 vref vpark vtest out
+ ret sel0 sel1 sel2 sel3 sh0 sh1 sh2 sh3 rd0 rd1 rd2 rd3 tstep trip

* references
xbias vdd vss ib_ota ib_buf bias

* integrator core
xintegrator vdd vss in0 in1 in2 in3 vref vpark tbot out_int sel0 sel1 sel2 sel3 ret ib_ota trip integrator
xinjector vdd vss vtest tbot tstep test_injector

* holds
xhold0 vdd vss out_int bus sh0 rd0 sample_hold
xhold1 vdd vss out_int bus sh1 rd1 sample_hold
xhold2 vdd vss out_int bus sh2 rd2 sample_hold
xhold3 vdd vss out_int bus sh3 rd3 sample_hold

* readout
xbuffer vdd vss bus out ib_buf buffer

.ends channel
