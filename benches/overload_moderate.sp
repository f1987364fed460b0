* ulutia steady overloads of 1.2x to 7x full scale, both ranges and directions

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

* staircase of 1.2x, 2x, 4x and 7x full scale from 10 us, 100 ns edges. each step is held
* 60 us and judged over its last 6 us. an excess that the clamp does not yet take settles on r1
* with the 1 Mohm range's r1 cpd of about 24 us at slow_hot, so an earlier window reads that
* drift and not the settled state
.param full_high=0.9u full_low=9u edge=100n hold=60u
.param t1=10u t2={t1+hold} t3={t1+2*hold} t4={t1+3*hold}
.csparam first_step = {t1}
.csparam hold = {hold}
.csparam window = 6u

* high range, drawn out of pd
xa vdd vss ibias pd_a out_a vref_a range_a ulutia
xpd_a pd_a vss bench_photodiode
xs_a out_a vss bench_sampler
vrange_a rsrc_a vss 0
rrange_a rsrc_a range_a 1k
iin_a pd_a vss pwl(0 0 {t1} 0 {t1+edge} {1.2*full_high} {t2} {1.2*full_high} {t2+edge} {2*full_high}
+ {t3} {2*full_high} {t3+edge} {4*full_high} {t4} {4*full_high} {t4+edge} {7*full_high})

* low range, drawn out of pd. range_lo is driven from the channel's own rail, as in the
* overload bench
iref_b ibias_b vss 5u
rref_b ibias_b vss 100meg
xb vdd vss ibias_b pd_b out_b vref_b range_b ulutia
xpd_b pd_b vss bench_photodiode
xs_b out_b vss bench_sampler
vrange_b rsrc_b vdd 0
rrange_b rsrc_b range_b 1k
iin_b pd_b vss pwl(0 0 {t1} 0 {t1+edge} {1.2*full_low} {t2} {1.2*full_low} {t2+edge} {2*full_low}
+ {t3} {2*full_low} {t3+edge} {4*full_low} {t4} {4*full_low} {t4+edge} {7*full_low})

* high range, pushed into pd
iref_c ibias_c vss 5u
rref_c ibias_c vss 100meg
xc vdd vss ibias_c pd_c out_c vref_c range_c ulutia
xpd_c pd_c vss bench_photodiode
xs_c out_c vss bench_sampler
vrange_c rsrc_c vss 0
rrange_c rsrc_c range_c 1k
ipush_c vss pd_c pwl(0 0 {t1} 0 {t1+edge} {1.2*full_high} {t2} {1.2*full_high} {t2+edge} {2*full_high}
+ {t3} {2*full_high} {t3+edge} {4*full_high} {t4} {4*full_high} {t4+edge} {7*full_high})

* low range, pushed into pd
iref_d ibias_d vss 5u
rref_d ibias_d vss 100meg
xd vdd vss ibias_d pd_d out_d vref_d range_d ulutia
xpd_d pd_d vss bench_photodiode
xs_d out_d vss bench_sampler
vrange_d rsrc_d vdd 0
rrange_d rsrc_d range_d 1k
ipush_d vss pd_d pwl(0 0 {t1} 0 {t1+edge} {1.2*full_low} {t2} {1.2*full_low} {t2+edge} {2*full_low}
+ {t3} {2*full_low} {t3+edge} {4*full_low} {t4} {4*full_low} {t4+edge} {7*full_low})

.save v(pd_a) v(vref_a) v(xa.oa) v(pd_b) v(vref_b) v(xb.oa)
.save v(pd_c) v(vref_c) v(xc.oa) v(pd_d) v(vref_d) v(xd.oa)

.control
let stop = first_step + 4 * hold
tran 10n $&stop 0 50n

* levels and peak-to-peak over the settled window of each step
let ring_pct = 0
foreach case a b c d
  let lift = v(pd_$case) - v(vref_$case)
  let distance = abs(lift)
  let oa = v(x{$case}.oa)
  let index = 0
  foreach multiple x1p2 x2 x4 x7
    let index = index + 1
    let to = first_step + index * hold
    let from = to - window
    meas tran pd_{$case}_{$multiple} avg lift from = $&from to = $&to
    meas tran oa_{$case}_{$multiple} avg oa from = $&from to = $&to
    meas tran pp_pd_{$case}_{$multiple} pp lift from = $&from to = $&to
    meas tran pp_oa_{$case}_{$multiple} pp oa from = $&from to = $&to
  end

  * clamp step, the distance of pd from vref at 7x full scale
  let to = first_step + 4 * hold
  let from = to - window
  meas tran clamp_step_$case avg distance from = $&from to = $&to
  foreach multiple x1p2 x2 x4 x7
    let ring_pct = max(ring_pct, 100 * pp_pd_{$case}_{$multiple} / clamp_step_$case)
    let ring_pct = max(ring_pct, 100 * pp_oa_{$case}_{$multiple} / clamp_step_$case)
  end
end

print ring_pct
print clamp_step_a clamp_step_b clamp_step_c clamp_step_d
print pd_a_x1p2 pd_a_x2 pd_a_x4 pd_a_x7 oa_a_x1p2 oa_a_x2 oa_a_x4 oa_a_x7
print pd_b_x1p2 pd_b_x2 pd_b_x4 pd_b_x7 oa_b_x1p2 oa_b_x2 oa_b_x4 oa_b_x7
print pd_c_x1p2 pd_c_x2 pd_c_x4 pd_c_x7 oa_c_x1p2 oa_c_x2 oa_c_x4 oa_c_x7
print pd_d_x1p2 pd_d_x2 pd_d_x4 pd_d_x7 oa_d_x1p2 oa_d_x2 oa_d_x4 oa_d_x7
.endc
.end
