* ulutia hold capacitor of the sampler after a full-scale step, both ranges

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

.param full_high=0.9u full_low=9u

* high range, full-scale step at 10 us with a 100 ns edge
xhigh vdd vss ibias pd_high out_high vref_high range_high ulutia
xpd_high pd_high vss bench_photodiode
xs_high out_high vss bench_sampler
vrange_high rsrc_high vss 0
rrange_high rsrc_high range_high 1k
iin_high pd_high vss pwl(0 0 10u 0 10.1u {full_high})

* low range, own bias reference
xbias_low ibias_low vss bench_bias
xlow vdd vss ibias_low pd_low out_low vref_low range_low ulutia
xpd_low pd_low vss bench_photodiode
xs_low out_low vss bench_sampler
vrange_low rsrc_low vss {vdd}
rrange_low rsrc_low range_low 1k
iin_low pd_low vss pwl(0 0 10u 0 10.1u {full_low})

.control
save v(xs_high.hold) v(vref_high) v(xs_low.hold) v(vref_low)
tran 5n 70u 0 10n
let hold_high = v(xs_high.hold) - v(vref_high)
let hold_low = v(xs_low.hold) - v(vref_low)

* settled to 0.1% of the step, against the level over the last 4 us
meas tran dark_high avg hold_high from = 6u to = 10u
meas tran final_high avg hold_high from = 66u to = 70u
meas tran dark_low avg hold_low from = 6u to = 10u
meas tran final_low avg hold_low from = 66u to = 70u
let band_high = 0.001 * (final_high - dark_high)
let band_low = 0.001 * (final_low - dark_low)
let off_high = abs(hold_high - final_high)
let off_low = abs(hold_low - final_low)

* a channel still outside the band just before the level window moves its search past the end of
* the run, so the measure fails rather than returning an earlier crossing
meas tran late_high max off_high from = 60u to = 66u
meas tran late_low max off_low from = 60u to = 66u
let start_high = 10u + 60u * (late_high >= band_high)
let start_low = 10u + 60u * (late_low >= band_low)
meas tran settled_high when off_high = band_high fall = last from = $&start_high to = 70u
meas tran settled_low when off_low = band_low fall = last from = $&start_low to = 70u
let settle_high_us = (settled_high - 10u) * 1e6
let settle_low_us = (settled_low - 10u) * 1e6

set wr_singlescale
set wr_vecnames
wrdata settle.txt hold_high hold_low
print settle_high_us settle_low_us
.endc
.end
