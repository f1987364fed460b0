* ulutia under a rail sag and its recovery, at full scale in both ranges and in the dark

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

* high range at 0.9 uA
xhigh vdd vss ibias pd_high out_high vref_high range_high ulutia
xpd_high pd_high vss bench_photodiode
xs_high out_high vss bench_sampler
vrange_high rsrc_high vss 0
rrange_high rsrc_high range_high 1k
iin_high pd_high vss dc 0.9u

* high range in the dark, own bias reference
xbias_dark ibias_dark vss bench_bias
xdark vdd vss ibias_dark pd_dark out_dark vref_dark range_dark ulutia
xpd_dark pd_dark vss bench_photodiode
xs_dark out_dark vss bench_sampler
vrange_dark rsrc_dark vss 0
rrange_dark rsrc_dark range_dark 1k

* low range at 9 uA
xbias_low ibias_low vss bench_bias
xlow vdd vss ibias_low pd_low out_low vref_low range_low ulutia
xpd_low pd_low vss bench_photodiode
xs_low out_low vss bench_sampler
vrange_low rsrc_low vss {vdd}
rrange_low rsrc_low range_low 1k
iin_low pd_low vss dc 9u

.control
* the rail falls from 1.98 V to 1.62 V from 20 us to 21 us and comes back from 60 us to 61 us,
* at every corner, so both edges span the whole supply range
alter @vsup[pwl] = [ 0 1.98 20u 1.98 21u 1.62 60u 1.62 61u 1.98 1 1.98 ]
alter @vrange_low[pwl] = [ 0 1.98 20u 1.98 21u 1.62 60u 1.62 61u 1.98 1 1.98 ]
tran 5n 85u 0 20n
let vo_high = v(out_high) - v(vref_high)
let vo_low = v(out_low) - v(vref_low)
let vo_dark = v(out_dark) - v(vref_dark)
let rail = v(vdd)

* error against the level before the sag, 20 us after each edge, in % of full scale (0.9 V)
meas tran before_high avg vo_high from = 16u to = 20u
meas tran before_low avg vo_low from = 16u to = 20u
meas tran before_dark avg vo_dark from = 16u to = 20u
meas tran fall_high find vo_high at = 41u
meas tran fall_low find vo_low at = 41u
meas tran fall_dark find vo_dark at = 41u
meas tran rise_high find vo_high at = 81u
meas tran rise_low find vo_low at = 81u
meas tran rise_dark find vo_dark at = 81u
let error_high_pct = 100 * max(abs(fall_high - before_high), abs(rise_high - before_high)) / 0.9
let error_low_pct = 100 * max(abs(fall_low - before_low), abs(rise_low - before_low)) / 0.9
let error_dark_pct = 100 * max(abs(fall_dark - before_dark), abs(rise_dark - before_dark)) / 0.9

* largest excursion on either edge, and how close oa comes to its rails
let dev_high = abs(vo_high - before_high)
let dev_low = abs(vo_low - before_low)
meas tran peak_high max dev_high from = 20u to = 81u
meas tran peak_low max dev_low from = 20u to = 81u
let headroom_high = v(vdd) - v(xhigh.oa)
meas tran oa_high_max max v(xhigh.oa) from = 20u to = 81u
meas tran oa_high_headroom_v min headroom_high from = 20u to = 81u
meas tran oa_dark_min min v(xdark.oa) from = 20u to = 81u
let dip_high_pct = 100 * peak_high / 0.9
let dip_low_pct = 100 * peak_low / 0.9
set wr_singlescale
set wr_vecnames
wrdata sag.txt rail vo_high vo_low
print error_high_pct error_low_pct error_dark_pct dip_high_pct dip_low_pct
print oa_high_max oa_high_headroom_v oa_dark_min
.endc
.end
