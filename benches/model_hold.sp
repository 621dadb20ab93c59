nevctia sample-and-hold from a stiff source at fifteen levels, for the model's hold pedestal

* the buffer around buffer_amp, which is the drawn cell
.include $ROOT/spice/buffer.spice

* Holds 0 and 1 take turns as the lane being integrated and the lane read before it. Each
* 4 us slot follows the last 1.75 us of a real slot: the hold tracks the source from the
* reset level, its read switch joins the bus 1.75 us before the sample while the source
* still ramps at the slope of a 7 us integration, the source is flat for the last 0.5 us,
* and the sample switch opens with a 1 ns edge through 2 kOhm. The source then returns to
* 0.4 V, as the integrator output does in the reset. Holds 2 and 3 keep the reset level
* behind their open read switches, and the buffer drives the ADC load.

vsupply vdd 0 pwl(0 0 1u {vdd})
vin in 0 pwl(0 0.4 8.5u 0.4 8.8u 0.4000 9u 0.4000 10.25u 0.4 10.76u 0.4 11.06u 0.4 12.5u 0.4
+ 12.8u 0.4821 13u 0.4821 14.25u 0.5 14.76u 0.5 15.06u 0.4 16.5u 0.4 16.8u 0.5643 17u 0.5643
+ 18.25u 0.6 18.76u 0.6 19.06u 0.4 20.5u 0.4 20.8u 0.6464 21u 0.6464 22.25u 0.7 22.76u 0.7
+ 23.06u 0.4 24.5u 0.4 24.8u 0.7286 25u 0.7286 26.25u 0.8 26.76u 0.8 27.06u 0.4 28.5u 0.4
+ 28.8u 0.8107 29u 0.8107 30.25u 0.9 30.76u 0.9 31.06u 0.4 32.5u 0.4 32.8u 0.8929 33u 0.8929
+ 34.25u 1.0 34.76u 1.0 35.06u 0.4 36.5u 0.4 36.8u 0.9750 37u 0.9750 38.25u 1.1 38.76u 1.1
+ 39.06u 0.4 40.5u 0.4 40.8u 1.0571 41u 1.0571 42.25u 1.2 42.76u 1.2 43.06u 0.4 44.5u 0.4
+ 44.8u 1.1393 45u 1.1393 46.25u 1.3 46.76u 1.3 47.06u 0.4 48.5u 0.4 48.8u 1.2214 49u 1.2214
+ 50.25u 1.4 50.76u 1.4 51.06u 0.4 52.5u 0.4 52.8u 1.3036 53u 1.3036 54.25u 1.5 54.76u 1.5
+ 55.06u 0.4 56.5u 0.4 56.8u 1.3857 57u 1.3857 58.25u 1.6 58.76u 1.6 59.06u 0.4 60.5u 0.4
+ 60.8u 1.4679 61u 1.4679 62.25u 1.7 62.76u 1.7 63.06u 0.4 64.5u 0.4 64.8u 1.5500 65u 1.5500
+ 66.25u 1.8 66.76u 1.8 67.06u 0.4)

* sequencer lines, 1 ns edges through 2 kOhm
vsh0 sh0_src 0 pwl(0 0 8u 0 8.001u {vdd} 10.75u {vdd} 10.751u 0 16u 0 16.001u {vdd} 18.75u {vdd}
+ 18.751u 0 24u 0 24.001u {vdd} 26.75u {vdd} 26.751u 0 32u 0 32.001u {vdd} 34.75u {vdd} 34.751u 0
+ 40u 0 40.001u {vdd} 42.75u {vdd} 42.751u 0 48u 0 48.001u {vdd} 50.75u {vdd} 50.751u 0 56u 0
+ 56.001u {vdd} 58.75u {vdd} 58.751u 0 64u 0 64.001u {vdd} 66.75u {vdd} 66.751u 0)
vsh1 sh1_src 0 pwl(0 0 12u 0 12.001u {vdd} 14.75u {vdd} 14.751u 0 20u 0 20.001u {vdd} 22.75u {vdd}
+ 22.751u 0 28u 0 28.001u {vdd} 30.75u {vdd} 30.751u 0 36u 0 36.001u {vdd} 38.75u {vdd} 38.751u 0
+ 44u 0 44.001u {vdd} 46.75u {vdd} 46.751u 0 52u 0 52.001u {vdd} 54.75u {vdd} 54.751u 0 60u 0
+ 60.001u {vdd} 62.75u {vdd} 62.751u 0)
vsh_idle sh_idle_src 0 pwl(0 0 1u {vdd} 7u {vdd} 7.001u 0)
vrd0 rd0_src 0 pwl(0 0 9u 0 9.001u {vdd} 13u {vdd} 13.001u 0 17u 0 17.001u {vdd} 21u {vdd} 21.001u 0
+ 25u 0 25.001u {vdd} 29u {vdd} 29.001u 0 33u 0 33.001u {vdd} 37u {vdd} 37.001u 0 41u 0
+ 41.001u {vdd} 45u {vdd} 45.001u 0 49u 0 49.001u {vdd} 53u {vdd} 53.001u 0 57u 0 57.001u {vdd}
+ 61u {vdd} 61.001u 0 65u 0 65.001u {vdd})
vrd1 rd1_src 0 pwl(0 0 13u 0 13.001u {vdd} 17u {vdd} 17.001u 0 21u 0 21.001u {vdd} 25u {vdd}
+ 25.001u 0 29u 0 29.001u {vdd} 33u {vdd} 33.001u 0 37u 0 37.001u {vdd} 41u {vdd} 41.001u 0 45u 0
+ 45.001u {vdd} 49u {vdd} 49.001u 0 53u 0 53.001u {vdd} 57u {vdd} 57.001u 0 61u 0 61.001u {vdd}
+ 65u {vdd} 65.001u 0)
rsh0 sh0_src sh0 2k
rsh1 sh1_src sh1 2k
rsh2 sh_idle_src sh2 2k
rsh3 sh_idle_src sh3 2k
rrd0 rd0_src rd0 2k
rrd1 rd1_src rd1 2k

xhold0 vdd 0 in bus sh0 rd0 sample_hold
xhold1 vdd 0 in bus sh1 rd1 sample_hold
xhold2 vdd 0 in bus sh2 0 sample_hold
xhold3 vdd 0 in bus sh3 0 sample_hold
cwire_in in 0 32f
cwire_bus bus 0 39f

xbias vdd 0 vdd ib_buf bias
xbuffer vdd 0 bus out ib_buf buffer
cwire_out out 0 5f
cadc out 0 2p

.control
set num_threads=1
save bus vdd
tran 5n 68.5u 0 5n
meas tran supply find v(vdd) at=7u
echo "supply_v = $&supply"

* held level 1.5 us after the sample, less the tracked level just before it
let index = 0
while index < 15
  let track_at = 10.74e-6 + 4e-6*index
  let held_at = track_at + 1.51e-6
  meas tran tracked find v(bus) at=$&track_at
  meas tran held find v(bus) at=$&held_at
  let pedestal = held - tracked
  echo "hold_point $&tracked $&pedestal"
  let index = index + 1
end
.endc
.end
