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
print nonlinearity_pct zt_dc_kohm load_vsd_v vdd_v

* headroom at 1.62 V whatever the corner's supply: 0 to 105% of full scale against the line
* through 0 and full scale of the same sweep, since vref and the offset move with the supply
alter vsup dc = 1.62
dc iin 0 0.945u 0.005u
let vo_low = v(out) - v(vref)
let full = 180
let span_low = vo_low[full] - vo_low[0]
let index_low = vector(length(vo_low))
let line_low = vo_low[0] + span_low * index_low / full
let headroom_pct = 100 * vecmax(abs(vo_low - line_low)) / span_low
let top = length(vo_low) - 1
let load_vsd_top_v = v(vdd)[top] - v(xdut.oa)[top]
let vdd_top_v = v(vdd)[top]
print headroom_pct load_vsd_top_v vdd_top_v
.endc
.end
