buffer offset over the input range

vsup vdd 0 {vdd}
vbuffer_supply vdd vdd_buffer 0

xbias vdd 0 vdd ib_buf bias
vin source 0 0.4
rsource source inp 1k
xbuf vdd_buffer 0 inp out ib_buf buffer
cadc out 0 2p

.control
set num_threads=1
dc vin 0.3 1.45 2m

* offset and the pair currents, sensed inside the buffer
let offset = (v(out)-v(inp))*1000
let offset_mag = abs(offset)
let pmos_tail = i(v.xbuf.xamp.vpair)
let nmos_tail = i(v.xbuf.xamp.vswitch)
let idd = i(vbuffer_supply)*1e6

* hand-over where the two tails carry equal current, and the step taken
* 0.25 V either side, where the other pair carries at most a few percent of the tail
meas dc handover when pmos_tail=nmos_tail
let below = handover-0.25
let above = handover+0.25
meas dc offset_below find offset at=$&below
meas dc offset_above find offset at=$&above
let step_signed_mv = offset_above-offset_below
let offset_step_mv = abs(step_signed_mv)
meas dc offset_peak max offset_mag

* gain error from the end points of the held range
meas dc offset_dark find offset at=0.4
meas dc offset_full find offset at=1.2
let gain_error_pct = 100*(offset_full-offset_dark)/1000/0.8
meas dc idd_dark find idd at=0.4
* transfer table for the model
* read off the 2 mV sweep grid, since meas would print every point as a figure
let index = 0
while index < 576
  let level = v(inp)[index]
  let point = offset[index]
  echo "buffer_point $&level $&point"
  let index = index + 10
end

echo "handover_v = $&handover"
echo "offset_step_mv = $&offset_step_mv"
echo "step_signed_mv = $&step_signed_mv"
echo "offset_max_mv = $&offset_peak"
echo "gain_error_pct = $&gain_error_pct"
echo "idd_ua = $&idd_dark"
.endc
.end
