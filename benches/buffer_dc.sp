buffer offset over the input range

* the buffer around buffer_amp, for configurations that list the amplifier as the cell
.include $ROOT/spice/buffer.spice

vsup vdd 0 {vdd}
vbuffer_supply vdd vdd_buffer 0

xbias vdd 0 vdd ib_buf bias
vin source 0 0.4
rsource source inp 1k
xbuf vdd_buffer 0 inp out ib_buf buffer
cadc out 0 2p

* copies of the nmos tail diode xnd, so that v(nd) can be read as the switch current
vrep_full rep_full 0 0
xrep_full rep_full rep_full 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
irep_half 0 rep_half 0
xrep_half rep_half rep_half 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
dc vin 0.3 1.45 5m

set sweep = $curplot
let offset = (v(out)-v(inp))*1000
let offset_mag = abs(offset)
let idd = i(vbuffer_supply)*1e6

* switch current from the tail diode's voltage
* The switch carries the whole tail at the top of the sweep. The copy of xnd gives the
* current at that diode voltage and the diode voltage at half of it, where the pmos pair
* and the switch carry equal currents. Only a net name is read, so the extracted cell works
* too. In a mismatch run the copy draws its own mismatch, which moves the hand-over by a few mV.
let diode = v(xbuf.xamp.nd)
let diode_full = vecmax(diode)
alter vrep_full dc = $&diode_full
op
let switch_full = -i(vrep_full)
let switch_half = switch_full/2
set full_plot = $curplot
alter irep_half dc = $&switch_half
op
let diode_half = v(rep_half)
set half_plot = $curplot
setplot $sweep

* hand-over where the two tails carry equal current, and the step taken
* 0.25 V either side, where the other pair carries at most a few percent of the tail
let level = {$half_plot}.diode_half
meas dc handover when diode=$&level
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
* read off the 5 mV sweep grid, since meas would print every point as a figure
let index = 0
while index < 231
  let level = v(inp)[index]
  let point = offset[index]
  echo "buffer_point $&level $&point"
  let index = index + 4
end

let switch_full = {$full_plot}.switch_full
let diode_half = {$half_plot}.diode_half
echo "switch_full = $&switch_full"
echo "diode_half = $&diode_half"
echo "handover_v = $&handover"
echo "offset_step_mv = $&offset_step_mv"
echo "step_signed_mv = $&step_signed_mv"
echo "offset_max_mv = $&offset_peak"
echo "gain_error_pct = $&gain_error_pct"
echo "idd_ua = $&idd_dark"
.endc
.end
