* ulutia closed-loop response in both ranges

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

* high range
xhigh vdd vss ibias pd_high out_high vref_high range_high ulutia
xpd_high pd_high vss bench_photodiode
xs_high out_high vss bench_sampler
vrange_high rsrc_high vss 0
rrange_high rsrc_high range_high 1k
iin_high pd_high vss dc 0 ac 1

* low range, own bias reference
xbias_low ibias_low vss bench_bias
xlow vdd vss ibias_low pd_low out_low vref_low range_low ulutia
xpd_low pd_low vss bench_photodiode
xs_low out_low vss bench_sampler
vrange_low rsrc_low vss {vdd}
rrange_low rsrc_low range_low 1k
iin_low pd_low vss dc 0 ac 1

.control
ac dec 40 1 100meg
let zt_high = mag(v(out_high))
let zt_low = mag(v(out_low))
meas ac zt_high_10 find zt_high at = 10
meas ac zt_low_10 find zt_low at = 10
meas ac zt_high_peak max zt_high
meas ac zt_low_peak max zt_low
let zt_high_3db = zt_high_10 / sqrt(2)
let zt_low_3db = zt_low_10 / sqrt(2)
meas ac f_high when zt_high = zt_high_3db fall = 1
meas ac f_low when zt_low = zt_low_3db fall = 1

let bw_high_khz = f_high / 1e3
let bw_low_khz = f_low / 1e3
let zt_ratio = zt_high_10 / zt_low_10
let zt_high_kohm_10hz = zt_high_10 / 1e3
let zt_low_kohm_10hz = zt_low_10 / 1e3
let peaking_high_db = db(zt_high_peak / zt_high_10)
let peaking_low_db = db(zt_low_peak / zt_low_10)

* the curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata zt.txt zt_high zt_low
print bw_high_khz bw_low_khz zt_ratio zt_high_kohm_10hz zt_low_kohm_10hz peaking_high_db peaking_low_db
.endc
.end
