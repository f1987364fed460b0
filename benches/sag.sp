* ulutia under a rail sag at full scale, both ranges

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

* low range at 9 uA
iref_low ibias_low vss 5u
rref_low ibias_low vss 100meg
xlow vdd vss ibias_low pd_low out_low vref_low range_low ulutia
xpd_low pd_low vss bench_photodiode
xs_low out_low vss bench_sampler
vrange_low rsrc_low vss {vdd}
rrange_low rsrc_low range_low 1k
iin_low pd_low vss dc 9u

.control
* the rail starts at 1.8 V and falls to 1.62 V from 20 us to 21 us, at every corner
alter @vsup[pwl] = [ 0 1.8 20u 1.8 21u 1.62 1 1.62 ]
alter @vrange_low[pwl] = [ 0 1.8 20u 1.8 21u 1.62 1 1.62 ]
tran 5n 45u 0 20n
let vo_high = v(out_high) - v(vref_high)
let vo_low = v(out_low) - v(vref_low)

* error against the level before the sag, in % of full scale (0.9 V in both ranges)
meas tran before_high avg vo_high from = 16u to = 20u
meas tran before_low avg vo_low from = 16u to = 20u
meas tran after_high find vo_high at = 41u
meas tran after_low find vo_low at = 41u
let dev_high = abs(vo_high - before_high)
let dev_low = abs(vo_low - before_low)
meas tran peak_high max dev_high from = 20u to = 41u
meas tran peak_low max dev_low from = 20u to = 41u
let error_high_pct = 100 * abs(after_high - before_high) / 0.9
let error_low_pct = 100 * abs(after_low - before_low) / 0.9
let dip_high_pct = 100 * peak_high / 0.9
let dip_low_pct = 100 * peak_low / 0.9
print error_high_pct error_low_pct dip_high_pct dip_low_pct
.endc
.end
