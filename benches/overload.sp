* ulutia overload in both directions and its recovery, both ranges

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

* overload edges of 5 us: the clamp is enabled once oa reaches its rail, and the opamp slews
* there in about 1 us, so on a faster edge pd runs ahead of the clamp
.param full_high=0.9u full_low=9u edge=5u

* high range, 10x full scale for 100 us, then half scale
xa vdd vss ibias pd_a out_a vref_a range_a ulutia
xpd_a pd_a vss bench_photodiode
xs_a out_a vss bench_sampler
vrange_a rsrc_a vss 0
rrange_a rsrc_a range_a 1k
iin_a pd_a vss pwl(0 0 10u 0 {10u+edge} {10*full_high} 110u {10*full_high} {110u+edge} {full_high/2})

* low range, 10x full scale for 100 us, then half scale
* range_lo is driven high from the channel's own rail, as a gate on that rail would drive it.
* from the ideal source it sat 2 mV above the rail behind the supply's 5 ohm, and the output's
* own edges, coupled through f2's gates, lifted it past 1.98 V at the fast corners
iref_b ibias_b vss 5u
rref_b ibias_b vss 100meg
xb vdd vss ibias_b pd_b out_b vref_b range_b ulutia
xpd_b pd_b vss bench_photodiode
xs_b out_b vss bench_sampler
vrange_b rsrc_b vdd 0
rrange_b rsrc_b range_b 1k
iin_b pd_b vss pwl(0 0 10u 0 {10u+edge} {10*full_low} 110u {10*full_low} {110u+edge} {full_low/2})

* high range, 127 lsb pushed into pd, then 127 lsb drawn out (14x full scale)
iref_c ibias_c vss 5u
rref_c ibias_c vss 100meg
xc vdd vss ibias_c pd_c out_c vref_c range_c ulutia
xpd_c pd_c vss bench_photodiode
xs_c out_c vss bench_sampler
vrange_c rsrc_c vss 0
rrange_c rsrc_c range_c 1k
ipush_c vss pd_c pwl(0 0 10u 0 {10u+edge} {127/9*full_high} 40u {127/9*full_high} {40u+edge} 0)
iin_c pd_c vss pwl(0 0 70u 0 {70u+edge} {127/9*full_high} 100u {127/9*full_high} {100u+edge} 0)

* low range, 127 lsb pushed into pd, then 127 lsb drawn out (14x full scale)
iref_d ibias_d vss 5u
rref_d ibias_d vss 100meg
xd vdd vss ibias_d pd_d out_d vref_d range_d ulutia
xpd_d pd_d vss bench_photodiode
xs_d out_d vss bench_sampler
vrange_d rsrc_d vdd 0
rrange_d rsrc_d range_d 1k
ipush_d vss pd_d pwl(0 0 10u 0 {10u+edge} {127/9*full_low} 40u {127/9*full_low} {40u+edge} 0)
iin_d pd_d vss pwl(0 0 70u 0 {70u+edge} {127/9*full_low} 100u {127/9*full_low} {100u+edge} 0)

.control
tran 10n 140u 0 50n

* largest voltage between two terminals of any device of f2, s1 and s2
let vmax_v = 0
foreach case a b c d
  let pair = vector(9)
  let pair[0] = vecmax(abs(v(out_$case) - v(range_$case)))
  let pair[1] = vecmax(abs(v(out_$case) - v(x{$case}.oa)))
  let pair[2] = vecmax(abs(v(out_$case) - v(x{$case}.xfb.range_hi)))
  let pair[3] = vecmax(abs(v(out_$case) - v(x{$case}.xfb.s2)))
  let pair[4] = vecmax(abs(v(range_$case) - v(x{$case}.oa)))
  let pair[5] = vecmax(abs(v(range_$case) - v(x{$case}.xfb.s2)))
  let pair[6] = vecmax(abs(v(x{$case}.oa) - v(x{$case}.xfb.range_hi)))
  let pair[7] = vecmax(abs(v(x{$case}.oa) - v(x{$case}.xfb.s2)))
  let pair[8] = vecmax(abs(v(x{$case}.xfb.range_hi) - v(x{$case}.xfb.s2)))
  let vmax_v = max(vmax_v, vecmax(pair))
  foreach terminal out_{$case} range_{$case}
    let vmax_v = max(vmax_v, vecmax(abs(v(vdd) - v($terminal))))
    let vmax_v = max(vmax_v, vecmax(abs(v($terminal))))
  end
  foreach terminal oa xfb.range_hi xfb.s2
    let vmax_v = max(vmax_v, vecmax(abs(v(vdd) - v(x{$case}.{$terminal}))))
    let vmax_v = max(vmax_v, vecmax(abs(v(x{$case}.{$terminal}))))
  end
end

* pd from vref over every case
let excursion = vector(4)
let excursion[0] = vecmax(abs(v(pd_a) - v(vref_a)))
let excursion[1] = vecmax(abs(v(pd_b) - v(vref_b)))
let excursion[2] = vecmax(abs(v(pd_c) - v(vref_c)))
let excursion[3] = vecmax(abs(v(pd_d) - v(vref_d)))
let pd_excursion_v = vecmax(excursion)

* recovery to 0.1% of full scale from the end of the fall to half scale. an output still outside
* the band over the last 4 us moves the search past the end of the run, so the measure fails and
* voids the run rather than returning an earlier crossing
let vo_a = v(out_a) - v(vref_a)
let vo_b = v(out_b) - v(vref_b)
meas tran final_a avg vo_a from = 136u to = 140u
meas tran final_b avg vo_b from = 136u to = 140u
let settle_a = abs(vo_a - final_a)
let settle_b = abs(vo_b - final_b)
meas tran late_a max settle_a from = 136u to = 140u
meas tran late_b max settle_b from = 136u to = 140u
let start_a = 115u + 25u * (late_a >= 0.0009)
let start_b = 115u + 25u * (late_b >= 0.0009)
meas tran back_a when settle_a = 0.0009 fall = last from = $&start_a to = 140u
meas tran back_b when settle_b = 0.0009 fall = last from = $&start_b to = 140u
let recovery_high_us = (back_a - 115u) * 1e6
let recovery_low_us = (back_b - 115u) * 1e6

* ringing of the clamped state, once the overload current has stopped moving: after the deepest
* point, the swing back past the settled level, in % of the clamp step from vref. the deepest point
* is searched up to 5 us before the end of the hold, so the swing back always has a window
let lift_a = v(pd_a) - v(vref_a)
let lift_b = v(pd_b) - v(vref_b)
let lift_c = v(pd_c) - v(vref_c)
let lift_d = v(pd_d) - v(vref_d)
meas tran level_a avg lift_a from = 100u to = 110u
meas tran level_b avg lift_b from = 100u to = 110u
meas tran level_push_c avg lift_c from = 35u to = 40u
meas tran level_push_d avg lift_d from = 35u to = 40u
meas tran level_pull_c avg lift_c from = 95u to = 100u
meas tran level_pull_d avg lift_d from = 95u to = 100u
meas tran deep_a min_at lift_a from = 15u to = 105u
meas tran deep_b min_at lift_b from = 15u to = 105u
meas tran deep_push_c max_at lift_c from = 15u to = 35u
meas tran deep_push_d max_at lift_d from = 15u to = 35u
meas tran deep_pull_c min_at lift_c from = 75u to = 95u
meas tran deep_pull_d min_at lift_d from = 75u to = 95u
meas tran back_a_max max lift_a from = $&deep_a to = 110u
meas tran back_b_max max lift_b from = $&deep_b to = 110u
meas tran back_push_c min lift_c from = $&deep_push_c to = 40u
meas tran back_push_d min lift_d from = $&deep_push_d to = 40u
meas tran back_pull_c max lift_c from = $&deep_pull_c to = 100u
meas tran back_pull_d max lift_d from = $&deep_pull_d to = 100u
let ring = vector(6)
let ring[0] = 100 * abs(back_a_max - level_a) / abs(level_a)
let ring[1] = 100 * abs(back_b_max - level_b) / abs(level_b)
let ring[2] = 100 * abs(back_push_c - level_push_c) / abs(level_push_c)
let ring[3] = 100 * abs(back_push_d - level_push_d) / abs(level_push_d)
let ring[4] = 100 * abs(back_pull_c - level_pull_c) / abs(level_pull_c)
let ring[5] = 100 * abs(back_pull_d - level_pull_d) / abs(level_pull_d)
let ring_pct = vecmax(ring)

print vmax_v pd_excursion_v recovery_high_us recovery_low_us ring_pct
print level_a level_b level_push_c level_push_d level_pull_c level_pull_d
.endc
.end
