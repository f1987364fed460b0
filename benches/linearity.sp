* ulutia static linearity to 105% of full scale, 1 Mohm range, from a staircase of settled steps

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss ibias pd out vref range_lo ulutia
xpd pd vss bench_photodiode
xs out vss bench_sampler
vrange rsrc vss 0
rrange rsrc range_lo 1k

* steps of 5% of full scale, each held 40 us, about 14 closed-loop time constants at slow_hot.
* a staircase replaces the dc sweep because signoff runs ngspice in hspice compatibility, where each
* sweep point is solved afresh with gmin stepping, and with the first clamp's latches in the channel
* a few points landed 1.9 mV off the curve
.param hold=40u
iin pd vss pwl(0 0 {1*hold} 0.000u {1*hold+1u} 0.045u {2*hold} 0.045u {2*hold+1u} 0.090u
+ {3*hold} 0.090u {3*hold+1u} 0.135u {4*hold} 0.135u {4*hold+1u} 0.180u {5*hold} 0.180u
+ {5*hold+1u} 0.225u {6*hold} 0.225u {6*hold+1u} 0.270u {7*hold} 0.270u {7*hold+1u} 0.315u
+ {8*hold} 0.315u {8*hold+1u} 0.360u {9*hold} 0.360u {9*hold+1u} 0.405u {10*hold} 0.405u
+ {10*hold+1u} 0.450u {11*hold} 0.450u {11*hold+1u} 0.495u {12*hold} 0.495u {12*hold+1u} 0.540u
+ {13*hold} 0.540u {13*hold+1u} 0.585u {14*hold} 0.585u {14*hold+1u} 0.630u {15*hold} 0.630u
+ {15*hold+1u} 0.675u {16*hold} 0.675u {16*hold+1u} 0.720u {17*hold} 0.720u {17*hold+1u} 0.765u
+ {18*hold} 0.765u {18*hold+1u} 0.810u {19*hold} 0.810u {19*hold+1u} 0.855u {20*hold} 0.855u
+ {20*hold+1u} 0.900u {21*hold} 0.900u {21*hold+1u} 0.945u {22*hold} 0.945u)

.control
tran 20n 880u 0 200n
let vo_t = v(out) - v(vref)
let oa_t = v(xdut.oa)
let vdd_t = v(vdd)
set transient = $curplot

* level of each step over its last 4 us before the next edge, and its drift across that window
let levels = vector(22)
let drift = vector(22)
let step = 0
while step < 22
  let stop = (step + 1) * 40u - 0.2u
  let start = stop - 4u
  meas tran level avg vo_t from = $&start to = $&stop
  meas tran early find vo_t at = $&start
  meas tran late find vo_t at = $&stop
  let levels[step] = level
  let drift[step] = abs(late - early)
  let step = step + 1
end
meas tran oa_full find oa_t at = 839.8u
meas tran oa_top find oa_t at = 879.8u
meas tran vdd_v find vdd_t at = 879.8u

* endpoint line through 0 and full scale (step 20), and the step at 105% (21) against it
let span = levels[20] - levels[0]
let line = levels[0] + span * vector(22) / 20
let deviation = levels - line
let nonlinearity_pct = 100 * vecmax(abs(deviation[0,20])) / span
let headroom_pct = 100 * abs(deviation[21]) / span
let zt_dc_kohm = span / 0.9u / 1e3
let load_vsd_v = vdd_v - oa_full
let load_vsd_top_v = vdd_v - oa_top
let settle_drift_uv = 1e6 * vecmax(drift)
print nonlinearity_pct headroom_pct zt_dc_kohm load_vsd_v load_vsd_top_v vdd_v settle_drift_uv

* the curve for the datasheet, against the input current
setplot new
let current = 0.045u * vector(22)
setscale current
let vo = {$transient}.levels
let error_pct = 100 * {$transient}.deviation / {$transient}.span
set wr_singlescale
set wr_vecnames
wrdata linearity.txt vo error_pct
.endc
.end
