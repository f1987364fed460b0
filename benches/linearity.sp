* ulutia dc linearity, 1 Mohm range

.option num_threads=1
* the clamp's detectors are latches, and a sweep point that runs out of iterations falls back
* to stepping, which lands millivolts off
.option itl1=500 itl2=2000
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss ibias pd out vref range_lo ulutia
xpd pd vss bench_photodiode
xs out vss bench_sampler
vrange rsrc vss 0
rrange rsrc range_lo 1k
iin pd vss dc 0

.control
dc iin 0 0.9u 0.01u
let vo = v(out) - v(vref)
let last = length(vo) - 1
let span = vo[last] - vo[0]
let index = vector(length(vo))
let line = vo[0] + span * index / last
let deviation = abs(vo - line)
let nonlinearity_pct = 100 * vecmax(deviation) / span
let zt_dc_kohm = span / 0.9u / 1e3
let load_vsd_v = v(vdd)[last] - v(xdut.oa)[last]
let vdd_v = v(vdd)[0]
let error_pct = 100 * (vo - line) / span
set wr_singlescale
set wr_vecnames
wrdata linearity.txt vo error_pct
let base = vo[0]
set base_value = $&base
set span_value = $&span
print nonlinearity_pct zt_dc_kohm load_vsd_v vdd_v

* headroom, 0.9 uA to 105% of full scale against the same line extrapolated
dc iin 0.9u 0.945u 0.005u
let vo_top = v(out) - v(vref)
let current_top = 0.9u + 0.005u * vector(length(vo_top))
let line_top = $base_value + $span_value * current_top / 0.9u
let headroom_pct = 100 * vecmax(abs(vo_top - line_top)) / $span_value
let top = length(vo_top) - 1
let load_vsd_top_v = v(vdd)[top] - v(xdut.oa)[top]
print headroom_pct load_vsd_top_v
.endc
.end
