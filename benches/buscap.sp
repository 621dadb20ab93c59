nevctia buscap: capacitance of the read bus with every hold off, as the netlist gives it

vsupply vdd 0 {vdd}
xbias vdd 0 ib_ota ib_buf bias

* every read switch off, so the bus carries the wire, four off switches and the buffer's input
vlevel level 0 0.4
vsh0 sh0 0 0
vsh1 sh1 0 0
vsh2 sh2 0 0
vsh3 sh3 0 0
vrd0 rd0 0 0
vrd1 rd1 0 0
vrd2 rd2 0 0
vrd3 rd3 0 0
xhold0 vdd 0 level bus sh0 rd0 sample_hold
xhold1 vdd 0 level bus sh1 rd1 sample_hold
xhold2 vdd 0 level bus sh2 rd2 sample_hold
xhold3 vdd 0 level bus sh3 rd3 sample_hold
xbuffer vdd 0 bus out ib_buf buffer
cwire_bus bus 0 40f
cadc out 0 2p

* the bus sits at the dark level through 1 GOhm and is probed with an ac current, so the
* imaginary part of its admittance gives the capacitance
rbias level bus 1g
iprobe 0 bus ac 1

.control
set num_threads=1
op
ac lin 1 10k 10k
let bus_cap_ff = 1e15*imag(1/v(bus))/(2*pi*10e3)
echo "bus_cap_ff = $&bus_cap_ff"
.endc
.end
