* ulutia power-up from a supply ramp, both ranges, dark and at full scale

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

* high range, dark
xhigh_dark vdd vss ibias pd_high_dark out_high_dark vref_high_dark range_high_dark ulutia
xpd_high_dark pd_high_dark vss bench_photodiode
xs_high_dark out_high_dark vss bench_sampler
vrange_high_dark rsrc_high_dark vss 0
rrange_high_dark rsrc_high_dark range_high_dark 1k

* high range at 0.9 uA
xbias_high_lit ibias_high_lit vss bench_bias
xhigh_lit vdd vss ibias_high_lit pd_high_lit out_high_lit vref_high_lit range_high_lit ulutia
xpd_high_lit pd_high_lit vss bench_photodiode
xs_high_lit out_high_lit vss bench_sampler
vrange_high_lit rsrc_high_lit vss 0
rrange_high_lit rsrc_high_lit range_high_lit 1k
iin_high_lit pd_high_lit vss dc 0.9u

* low range, dark
xbias_low_dark ibias_low_dark vss bench_bias
xlow_dark vdd vss ibias_low_dark pd_low_dark out_low_dark vref_low_dark range_low_dark ulutia
xpd_low_dark pd_low_dark vss bench_photodiode
xs_low_dark out_low_dark vss bench_sampler
vrange_low_dark rsrc_low_dark vss {vdd}
rrange_low_dark rsrc_low_dark range_low_dark 1k

* low range at 9 uA
xbias_low_lit ibias_low_lit vss bench_bias
xlow_lit vdd vss ibias_low_lit pd_low_lit out_low_lit vref_low_lit range_low_lit ulutia
xpd_low_lit pd_low_lit vss bench_photodiode
xs_low_lit out_low_lit vss bench_sampler
vrange_low_lit rsrc_low_lit vss {vdd}
rrange_low_lit rsrc_low_lit range_low_lit 1k
iin_low_lit pd_low_lit vss dc 9u

.csparam vdd_level={vdd}

.control
save v(out_high_dark) v(vref_high_dark) v(out_high_lit) v(vref_high_lit)
+ v(out_low_dark) v(vref_low_dark) v(out_low_lit) v(vref_low_lit) v(vdd)

* supply and the low-range pins ramp from 0 in 10 us
alter @vsup[pwl] = [ 0 0 10u $&vdd_level 1 $&vdd_level ]
alter @vrange_low_dark[pwl] = [ 0 0 10u $&vdd_level 1 $&vdd_level ]
alter @vrange_low_lit[pwl] = [ 0 0 10u $&vdd_level 1 $&vdd_level ]
tran 20n 120u 0 50n

* settling to 0.1% of full scale (0.9 mV) of the level over the last 4 us, from the end of the ramp
* a channel still outside the band after 100 us moves its search to the end of the run, so the
* measure fails and voids the run rather than returning an earlier crossing

let vo_high_dark = v(out_high_dark) - v(vref_high_dark)
meas tran final_high_dark avg vo_high_dark from = 116u to = 120u
let deviation_high_dark = abs(vo_high_dark - final_high_dark)
meas tran late_high_dark max deviation_high_dark from = 100u to = 116u
let start_high_dark = 120u * (late_high_dark >= 0.0009)
meas tran settled_high_dark when deviation_high_dark = 0.0009 fall = last from = $&start_high_dark to = 120u
let powerup_high_dark_us = 1e6 * max(settled_high_dark - 10u, 0)

let vo_high_lit = v(out_high_lit) - v(vref_high_lit)
meas tran final_high_lit avg vo_high_lit from = 116u to = 120u
let deviation_high_lit = abs(vo_high_lit - final_high_lit)
meas tran late_high_lit max deviation_high_lit from = 100u to = 116u
let start_high_lit = 120u * (late_high_lit >= 0.0009)
meas tran settled_high_lit when deviation_high_lit = 0.0009 fall = last from = $&start_high_lit to = 120u
let powerup_high_lit_us = 1e6 * max(settled_high_lit - 10u, 0)

let vo_low_dark = v(out_low_dark) - v(vref_low_dark)
meas tran final_low_dark avg vo_low_dark from = 116u to = 120u
let deviation_low_dark = abs(vo_low_dark - final_low_dark)
meas tran late_low_dark max deviation_low_dark from = 100u to = 116u
let start_low_dark = 120u * (late_low_dark >= 0.0009)
meas tran settled_low_dark when deviation_low_dark = 0.0009 fall = last from = $&start_low_dark to = 120u
let powerup_low_dark_us = 1e6 * max(settled_low_dark - 10u, 0)

let vo_low_lit = v(out_low_lit) - v(vref_low_lit)
meas tran final_low_lit avg vo_low_lit from = 116u to = 120u
let deviation_low_lit = abs(vo_low_lit - final_low_lit)
meas tran late_low_lit max deviation_low_lit from = 100u to = 116u
let start_low_lit = 120u * (late_low_lit >= 0.0009)
meas tran settled_low_lit when deviation_low_lit = 0.0009 fall = last from = $&start_low_lit to = 120u
let powerup_low_lit_us = 1e6 * max(settled_low_lit - 10u, 0)

let worst = vector(4)
let worst[0] = powerup_high_dark_us
let worst[1] = powerup_high_lit_us
let worst[2] = powerup_low_dark_us
let worst[3] = powerup_low_lit_us
let powerup_us = vecmax(worst)
print powerup_high_dark_us powerup_high_lit_us powerup_low_dark_us powerup_low_lit_us powerup_us
.endc
.end
