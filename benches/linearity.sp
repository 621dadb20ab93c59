nevctia linearity: twenty lane currents over five frames, set from the measured Cint

.include spice/integrator.spice
.include spice/channel.spice
.include benches/sequencer.spice
.include benches/fixture.spice

.param t_release=10.25u t0=11.5u frame=32u slot=8u
.param tint=7u vtest_v=1.0
.param test_on=0 test_start=1u test_stop=2u

* held-output rise of each point above the dark level
* Eleven points lie in the fitted range 0.4 to 1.2 V, dense at both ends. Nine more run
* from 1.2 V to 0.15 V below VDD, past the OTA's linear range and the over-range trip level
* at every corner, so the swing edge lies inside the sweep.
.param rise0=0 rise1=0.02 rise2=0.05 rise3=0.08 rise4=0.2 rise5=0.35
.param rise6=0.5 rise7=0.65 rise8=0.7 rise9=0.75 rise10=0.8
.param above={(vdd-0.15-1.2)/9}
.param rise11={0.8+above} rise12={0.8+2*above} rise13={0.8+3*above}
.param rise14={0.8+4*above} rise15={0.8+5*above} rise16={0.8+6*above}
.param rise17={0.8+7*above} rise18={0.8+8*above} rise19={0.8+9*above}

* spare capacitor array for the corner's Cint
* Its output plate ramps at probe_slope for the whole run, so its summing-node current is
* Cint times the slope, and the lane currents follow it during the transient. An ac run
* with alterparam and reset cannot be used, because the co-simulated sequencer runs once a
* process and a second analysis finds it already used.
.param probe_slope=1e4
vprobe_sum probe_sum 0 0.4
vprobe_out probe_out 0 pwl(0 0.4 200u {0.4+probe_slope*200u})
vprobe_tbot probe_tbot 0 0
xprobe probe_sum probe_out probe_tbot cap_array

* lane k in frame n rises by rise(4n+k), changed in the middle of the slot before its own
* The first values start once the supply is up, because a current drawn from an unpowered
* lane pin has no operating point.
vtarget0 target0 0 pwl(0 0 2u 0 {2u+10n} {rise0}
+ {t0+frame-4u} {rise0} {t0+frame-4u+10n} {rise4}
+ {t0+2*frame-4u} {rise4} {t0+2*frame-4u+10n} {rise8}
+ {t0+3*frame-4u} {rise8} {t0+3*frame-4u+10n} {rise12}
+ {t0+4*frame-4u} {rise12} {t0+4*frame-4u+10n} {rise16})
vtarget1 target1 0 pwl(0 0 2u 0 {2u+10n} {rise1}
+ {t0+frame+4u} {rise1} {t0+frame+4u+10n} {rise5}
+ {t0+2*frame+4u} {rise5} {t0+2*frame+4u+10n} {rise9}
+ {t0+3*frame+4u} {rise9} {t0+3*frame+4u+10n} {rise13}
+ {t0+4*frame+4u} {rise13} {t0+4*frame+4u+10n} {rise17})
vtarget2 target2 0 pwl(0 0 2u 0 {2u+10n} {rise2}
+ {t0+frame+12u} {rise2} {t0+frame+12u+10n} {rise6}
+ {t0+2*frame+12u} {rise6} {t0+2*frame+12u+10n} {rise10}
+ {t0+3*frame+12u} {rise10} {t0+3*frame+12u+10n} {rise14}
+ {t0+4*frame+12u} {rise14} {t0+4*frame+12u+10n} {rise18})
vtarget3 target3 0 pwl(0 0 2u 0 {2u+10n} {rise3}
+ {t0+frame+20u} {rise3} {t0+frame+20u+10n} {rise7}
+ {t0+2*frame+20u} {rise7} {t0+2*frame+20u+10n} {rise11}
+ {t0+3*frame+20u} {rise11} {t0+3*frame+20u+10n} {rise15}
+ {t0+4*frame+20u} {rise15} {t0+4*frame+20u+10n} {rise19})

* photodiodes, each through a zero-volt source that reports its current
bpd0 pd0 0 i={v(target0)*i(vprobe_sum)/(probe_slope*tint)}
bpd1 pd1 0 i={v(target1)*i(vprobe_sum)/(probe_slope*tint)}
bpd2 pd2 0 i={v(target2)*i(vprobe_sum)/(probe_slope*tint)}
bpd3 pd3 0 i={v(target3)*i(vprobe_sum)/(probe_slope*tint)}
vpd0 in0 pd0 0
vpd1 in1 pd1 0
vpd2 in2 pd2 0
vpd3 in3 pd3 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply) i(vpd0) i(vpd1) i(vpd2) i(vpd3) i(vprobe_sum) probe_out
tran 5n 180u 0 20n uic
wrdata channel.txt out valid lane0 lane1 test rd0 rd1 rd2 rd3 i(vsupply) i(vpd0) i(vpd1) i(vpd2) i(vpd3) i(vprobe_sum) probe_out
.endc
.end
