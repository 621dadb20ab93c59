hold droop through the buffer over one four-lane cycle

* the buffer around buffer_amp, which is the drawn cell
.include $ROOT/spice/buffer.spice

* each case samples a level on one hold, opens sh at 12 us and keeps reading it for 32 us,
* while the integrator output moves to the other end of the range and the three other
* holds on the bus sit at that other end behind their open read switches

vsup vdd 0 pwl(0 0 1u {vdd})

* sequencer lines through 2 kOhm with 1 ns edges
vsample sample_src 0 pwl(0 0 1u {vdd} 12u {vdd} 12.001u 0)
rsample_low sample_src sh_low 2k
rsample_high sample_src sh_high 2k
vtrack track_src 0 pwl(0 0 1u {vdd})
rtrack_low track_src track_low 2k
rtrack_high track_src track_high 2k
rread_low track_src rd_low 2k
rread_high track_src rd_high 2k

* held 0.4 V, other lanes at 1.2 V
vin_low in_low_src 0 pwl(0 0.4 12.2u 0.4 12.3u 1.2)
rin_low in_low_src in_low 1k
vother_low other_low_src 0 1.2
rother_low other_low_src other_low 1k
xhold_low vdd 0 in_low bus_low sh_low rd_low sample_hold
xother_low1 vdd 0 other_low bus_low track_low 0 sample_hold
xother_low2 vdd 0 other_low bus_low track_low 0 sample_hold
xother_low3 vdd 0 other_low bus_low track_low 0 sample_hold
cbus_low bus_low 0 39f
xbias_low vdd 0 vdd ib_low bias
xbuf_low vdd 0 bus_low out_low ib_low buffer
cadc_low out_low 0 2.005p

* held 1.2 V, other lanes at 0.4 V
vin_high in_high_src 0 pwl(0 1.2 12.2u 1.2 12.3u 0.4)
rin_high in_high_src in_high 1k
vother_high other_high_src 0 0.4
rother_high other_high_src other_high 1k
xhold_high vdd 0 in_high bus_high sh_high rd_high sample_hold
xother_high1 vdd 0 other_high bus_high track_high 0 sample_hold
xother_high2 vdd 0 other_high bus_high track_high 0 sample_hold
xother_high3 vdd 0 other_high bus_high track_high 0 sample_hold
cbus_high bus_high 0 39f
xbias_high vdd 0 vdd ib_high bias
xbuf_high vdd 0 bus_high out_high ib_high buffer
cadc_high out_high 0 2.005p

.control
set num_threads=1
save out_low out_high
tran 10n 44.5u 0 20n

meas tran low_start find v(out_low) at=12.5u
meas tran low_end find v(out_low) at=44.5u
meas tran high_start find v(out_high) at=12.5u
meas tran high_end find v(out_high) at=44.5u
let droop_low_mv = abs(low_end-low_start)*1000
let droop_high_mv = abs(high_end-high_start)*1000
let droop_mv = droop_low_mv
if droop_high_mv > droop_low_mv
  let droop_mv = droop_high_mv
end
echo "held_low_v = $&low_start"
echo "held_high_v = $&high_start"
echo "droop_low_mv = $&droop_low_mv"
echo "droop_high_mv = $&droop_high_mv"
echo "droop_mv = $&droop_mv"
.endc
.end
