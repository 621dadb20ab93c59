sample switch turn-off against reset switch turn-on on one edge, schematic

vsupply vdd 0 {vdd}
vin in_src 0 1.2
rin in_src in 1k
vbus bus 0 0.8
* sh falls and ret rises on the same edge at 100 ns, through 2 kOhm with 1 ns edges
vsh sh_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rsh sh_src sh 2k
vret ret_src 0 pwl(0 0 100n 0 101n {vdd})
rret ret_src ret 2k
xh vdd 0 in bus sh 0 sample_hold
vsum sum 0 0.4
vout out_src 0 1.2
rout out_src out 1k
xr vdd 0 sum out ret reset_switch

.control
set num_threads=1
tran 10p 200n
let half = 0.5*v(vdd)[0]
meas tran sample_n_off when v(xh.sh_n)=$&half fall=1
meas tran sample_p_off when v(xh.sh_p)=$&half rise=1
meas tran reset_n_on when v(xr.gn)=$&half rise=1
meas tran reset_p_on when v(xr.gp)=$&half fall=1
let sample_off_ns = (max(sample_n_off, sample_p_off) - 100.5e-9)*1e9
let reset_on_ns = (min(reset_n_on, reset_p_on) - 100.5e-9)*1e9
let gap_ns = reset_on_ns - sample_off_ns
echo sample_off_ns = $&sample_off_ns
echo reset_on_ns = $&reset_on_ns
echo gap_ns = $&gap_ns
.endc
.end
