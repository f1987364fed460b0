* ulutia dc linearity, 1 Mohm range

.option num_threads=1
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
.endc
.end
