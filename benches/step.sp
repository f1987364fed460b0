* ulutia pulse response in both ranges

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

* full scale and half scale, 100 ns edges
.param full_high=0.9u full_low=9u

xhigh vdd vss ibias pd_high out_high vref_high range_high ulutia
xpd_high pd_high vss bench_photodiode
xs_high out_high vss bench_sampler
vrange_high rsrc_high vss 0
rrange_high rsrc_high range_high 1k
iin_high pd_high vss pwl(0 0 20u 0 20.1u {full_high} 60u {full_high} 60.1u 0
+ 100u 0 100.1u {full_high/2} 140u {full_high/2} 140.1u 0)

xbias_low ibias_low vss bench_bias
xlow vdd vss ibias_low pd_low out_low vref_low range_low ulutia
xpd_low pd_low vss bench_photodiode
xs_low out_low vss bench_sampler
vrange_low rsrc_low vss {vdd}
rrange_low rsrc_low range_low 1k
iin_low pd_low vss pwl(0 0 20u 0 20.1u {full_low} 60u {full_low} 60.1u 0
+ 100u 0 100.1u {full_low/2} 140u {full_low/2} 140.1u 0)

.csparam full_high_a={full_high}
.csparam full_low_a={full_low}

.control
tran 20n 160u 0 50n
let vo_high = v(out_high) - v(vref_high)
let vo_low = v(out_low) - v(vref_low)

* settled levels, each over the last 4 us before an edge
meas tran dark_high avg vo_high from = 16u to = 20u
meas tran full_high_v avg vo_high from = 56u to = 60u
meas tran dark2_high avg vo_high from = 96u to = 100u
meas tran half_high_v avg vo_high from = 136u to = 140u
meas tran peak_high max vo_high from = 20u to = 60u
meas tran dark_low avg vo_low from = 16u to = 20u
meas tran full_low_v avg vo_low from = 56u to = 60u
meas tran dark2_low avg vo_low from = 96u to = 100u
meas tran half_low_v avg vo_low from = 136u to = 140u
meas tran peak_low max vo_low from = 20u to = 60u
meas tran oa_high find v(xhigh.oa) at = 58u
meas tran oa_low find v(xlow.oa) at = 58u
meas tran vdd_full find v(vdd) at = 58u

let zt_high_kohm = (full_high_v - dark_high) / full_high_a / 1e3
let zt_low_kohm = (full_low_v - dark_low) / full_low_a / 1e3
let zt_half_high = (half_high_v - dark2_high) / (full_high_a / 2) / 1e3
let zt_half_low = (half_low_v - dark2_low) / (full_low_a / 2) / 1e3
let halfscale_error_high_pct = 100 * abs(zt_half_high / zt_high_kohm - 1)
let halfscale_error_low_pct = 100 * abs(zt_half_low / zt_low_kohm - 1)
let overshoot_high_pct = 100 * abs(peak_high - full_high_v) / (full_high_v - dark_high)
let overshoot_low_pct = 100 * abs(peak_low - full_low_v) / (full_low_v - dark_low)
let load_vsd_high_v = vdd_full - oa_high
let load_vsd_low_v = vdd_full - oa_low

* the curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata step.txt vo_high vo_low
print zt_high_kohm zt_low_kohm halfscale_error_high_pct halfscale_error_low_pct
print overshoot_high_pct overshoot_low_pct load_vsd_high_v load_vsd_low_v
.endc
.end
