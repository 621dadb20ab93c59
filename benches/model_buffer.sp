nevctia buffer step response on the ADC load, for the model's buffer time constant

* the buffer around buffer_amp, which is the drawn cell
.include $ROOT/spice/buffer.spice

* The input steps from dark to full scale at 5 us and back at 10 us with 1 ns edges,
* as the bus does when the read passes from one hold to the next.

vsupply vdd 0 pwl(0 0 1u {vdd})
vin source 0 pwl(0 0.4 5u 0.4 5.001u 1.2 10u 1.2 10.001u 0.4)
rsource source inp 1k
cwire_bus inp 0 39f

xbias vdd 0 vdd ib_buf bias
xbuffer vdd 0 inp out ib_buf buffer
cwire_out out 0 5f
cadc out 0 2p

.control
set num_threads=1
save out
tran 2n 15u 0 2n

* time to 63.2% of each step, from the middle of its edge
meas tran low_settled find v(out) at=4.99u
meas tran high_settled find v(out) at=9.99u
meas tran low_again find v(out) at=14.99u
let rise_mark = low_settled + 0.632*(high_settled - low_settled)
let fall_mark = high_settled - 0.632*(high_settled - low_again)
meas tran rise_cross when v(out)=$&rise_mark rise=1 from=5u
meas tran fall_cross when v(out)=$&fall_mark fall=1 from=10u
let tau_rise = rise_cross - 5.0005e-6
let tau_fall = fall_cross - 10.0005e-6
echo "buffer_tau_rise_s = $&tau_rise"
echo "buffer_tau_fall_s = $&tau_fall"
.endc
.end
