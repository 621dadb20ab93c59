nevctia integrator core on fixed control waveforms, for the model's reset and select pedestals, switch edges and summing-node capacitance

.include spice/integrator.spice

.param vref_step=0

vsupply vdd 0 pwl(0 0 1u {vdd})
vref_source vref_src 0 pwl(0 0.4 11u 0.4 11.01u {0.4+vref_step})
rref vref_src vref 1k
vpark_source vpark_src 0 0.4
rpark vpark_src vpark 1k
xbias vdd 0 ib_ota ib_buf bias
xbuffer_diode ib_buf ib_buf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* lane 0 dark and selected, the other photodiodes parked
cpd0 in0 0 1p
cpd1 in1 0 1p
cpd2 in2 0 1p
cpd3 in3 0 1p

* control lines with 1 ns edges through 2 kOhm, as from the sequencer
* ret falls at the start of cycle 1 and sel0 at the start of cycle 15 of the slot.
vret ret_src 0 pwl(0 0 1u {vdd} 10u {vdd} 10.001u 0 17.5u 0 17.501u {vdd})
rret ret_src ret 2k
vsel0 sel0_src 0 pwl(0 0 9.5u 0 9.501u {vdd} 17u {vdd} 17.001u 0)
rsel0 sel0_src sel0 2k

xintegrator vdd 0 in0 in1 in2 in3 vref vpark 0 out sel0 0 0 0 ret ib_ota trip integrator

* the tracking hold, the four holds' input wiring and the top-level route, as one capacitor
cload out 0 2.1p

.control
set num_threads=1
save out vdd xintegrator.xreset_gn xintegrator.xreset_gp xintegrator.xlane0_sn xintegrator.xlane0_sp

* dark slot
tran 5n 17.8u 0 2n
meas tran supply find v(vdd) at=9u
let half = 0.5*supply
meas tran reset_level find v(out) at=9.95u
meas tran start_level find v(out) at=10.3u
meas tran before_deselect find v(out) at=16.95u
meas tran after_deselect find v(out) at=17.45u
meas tran reset_n_off when v(xintegrator.xreset_gn)=$&half fall=1 from=9.9u
meas tran reset_p_off when v(xintegrator.xreset_gp)=$&half rise=1 from=9.9u
meas tran select_n_off when v(xintegrator.xlane0_sn)=$&half fall=1 from=16.9u
meas tran select_p_off when v(xintegrator.xlane0_sp)=$&half rise=1 from=16.9u
let select_pedestal = after_deselect - before_deselect

* a switch is open once the later of its two gates has crossed half the supply
let reset_open = reset_n_off - 10.0005e-6
if reset_p_off > reset_n_off
  let reset_open = reset_p_off - 10.0005e-6
end
let select_open = select_n_off - 17.0005e-6
if select_p_off > select_n_off
  let select_open = select_p_off - 17.0005e-6
end
echo "reset_v = $&reset_level"
echo "start_v = $&start_level"
echo "select_pedestal_v = $&select_pedestal"
echo "reset_open_s = $&reset_open"
echo "select_open_s = $&select_open"
destroy

* A step of vref during the integration moves out by the noise gain 1 + Csum/Cint.
alterparam vref_step = 0.05
reset
save out vref
tran 5n 12.5u 0 5n
meas tran out_before find v(out) at=10.95u
meas tran out_after find v(out) at=12.45u
meas tran vref_before find v(vref) at=10.95u
meas tran vref_after find v(vref) at=12.45u
let noise_gain = (out_after - out_before)/(vref_after - vref_before)
echo "noise_gain = $&noise_gain"
.endc
.end
