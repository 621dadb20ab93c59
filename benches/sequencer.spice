* models
* The compiled sequencer is named from the project root, because every run and every
* fault copy works in a folder of its own. A deck run by plain ngspice must have $ROOT
* replaced first.
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.subckt sequencer_cosim vdd clk rst_n test_mode trip ret sel0 sel1 sel2 sel3 sh0 sh1 sh2 sh3
+ rd0 rd1 rd2 rd3 tstep valid lane0 lane1 test over

* inputs
abridge_in [clk rst_n test_mode trip] [clk_d rst_n_d test_mode_d trip_d] sequencer_in

* vector ports enter most significant bit first
acore [clk_d rst_n_d test_mode_d trip_d]
+ [ret_d sel3_d sel2_d sel1_d sel0_d sh3_d sh2_d sh1_d sh0_d rd3_d rd2_d rd1_d rd0_d
+ tstep_d valid_d lane1_d lane0_d test_d over_d] sequencer_rtl

* outputs
abridge_out [ret_d sel0_d sel1_d sel2_d sel3_d sh0_d sh1_d sh2_d sh3_d rd0_d rd1_d rd2_d rd3_d
+ tstep_d valid_d lane0_d lane1_d test_d over_d]
+ [ret_a sel0_a sel1_a sel2_a sel3_a sh0_a sh1_a sh2_a sh3_a rd0_a rd1_a rd2_a rd3_a
+ tstep_a valid_a lane0_a lane1_a test_a over_a] sequencer_out

* line resistance to the switch drivers
rret ret_a ret 2k
rsel0 sel0_a sel0 2k
rsel1 sel1_a sel1 2k
rsel2 sel2_a sel2 2k
rsel3 sel3_a sel3 2k
rsh0 sh0_a sh0 2k
rsh1 sh1_a sh1 2k
rsh2 sh2_a sh2 2k
rsh3 sh3_a sh3 2k
rrd0 rd0_a rd0 2k
rrd1 rd1_a rd1 2k
rrd2 rd2_a rd2 2k
rrd3 rd3_a rd3 2k
rtstep tstep_a tstep 2k
rvalid valid_a valid 2k
rlane0 lane0_a lane0 2k
rlane1 lane1_a lane1 2k
rtest test_a test 2k
rover over_a over 2k

.ends sequencer_cosim
