* ulutia overload figures
* in: the transient of the overload cases and recovery_from, the end of the fall to half scale
.control

* largest voltage between two terminals of any device of f2, s1 and s2
let vmax_v = 0
foreach case a b c d
  let pair = vector(15)
  let pair[0] = vecmax(abs(v(out_$case) - v(range_$case)))
  let pair[1] = vecmax(abs(v(out_$case) - v(x{$case}.oa)))
  let pair[2] = vecmax(abs(v(out_$case) - v(x{$case}.xfb.range_hi)))
  let pair[3] = vecmax(abs(v(out_$case) - v(x{$case}.xfb.s2)))
  let pair[4] = vecmax(abs(v(range_$case) - v(x{$case}.oa)))
  let pair[5] = vecmax(abs(v(range_$case) - v(x{$case}.xfb.s2)))
  let pair[6] = vecmax(abs(v(x{$case}.oa) - v(x{$case}.xfb.range_hi)))
  let pair[7] = vecmax(abs(v(x{$case}.oa) - v(x{$case}.xfb.s2)))
  let pair[8] = vecmax(abs(v(x{$case}.xfb.range_hi) - v(x{$case}.xfb.s2)))
  * the middles of the split pfet sides of f2 and s2
  let pair[9] = vecmax(abs(v(x{$case}.xfb.f2mid) - v(x{$case}.oa)))
  let pair[10] = vecmax(abs(v(x{$case}.xfb.f2mid) - v(x{$case}.xfb.range_hi)))
  let pair[11] = vecmax(abs(v(x{$case}.xfb.f2mid) - v(x{$case}.xfb.s2)))
  let pair[12] = vecmax(abs(v(x{$case}.xfb.s2mid) - v(out_$case)))
  let pair[13] = vecmax(abs(v(x{$case}.xfb.s2mid) - v(x{$case}.xfb.range_hi)))
  let pair[14] = vecmax(abs(v(x{$case}.xfb.s2mid) - v(x{$case}.xfb.s2)))
  let vmax_v = max(vmax_v, vecmax(pair))
  foreach terminal out_{$case} range_{$case}
    let vmax_v = max(vmax_v, vecmax(abs(v(vdd) - v($terminal))))
    let vmax_v = max(vmax_v, vecmax(abs(v($terminal))))
  end
  foreach terminal oa xfb.range_hi xfb.s2 xfb.f2mid xfb.s2mid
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
* the band over the last 4 us moves the search to the end of the run, so the measure fails and
* voids the run rather than returning an earlier crossing
let vo_a = v(out_a) - v(vref_a)
let vo_b = v(out_b) - v(vref_b)
meas tran final_a avg vo_a from = 136u to = 140u
meas tran final_b avg vo_b from = 136u to = 140u
let settle_a = abs(vo_a - final_a)
let settle_b = abs(vo_b - final_b)
meas tran late_a max settle_a from = 136u to = 140u
meas tran late_b max settle_b from = 136u to = 140u
let start_a = recovery_from + (140u - recovery_from) * (late_a >= 0.0009)
let start_b = recovery_from + (140u - recovery_from) * (late_b >= 0.0009)
meas tran back_a when settle_a = 0.0009 fall = last from = $&start_a to = 140u
meas tran back_b when settle_b = 0.0009 fall = last from = $&start_b to = 140u
let recovery_high_us = (back_a - recovery_from) * 1e6
let recovery_low_us = (back_b - recovery_from) * 1e6
.endc
