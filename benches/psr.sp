* ulutia supply rejection of out - vref in both ranges, photodiode dark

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

* low range, own bias reference
xbias_low ibias_low vss bench_bias
xlow vdd vss ibias_low pd_low out_low vref_low range_low ulutia
xpd_low pd_low vss bench_photodiode
xs_low out_low vss bench_sampler
vrange_low rsrc_low vss {vdd}
rrange_low rsrc_low range_low 1k

.control
save v(out_high) v(vref_high) v(out_low) v(vref_low)

* 1 V of ac on the supply source only, so the range pin of the low range carries no ripple
alter vsup ac = 1
ac dec 40 1 100meg
let gain_high_db = db(v(out_high) - v(vref_high))
let gain_low_db = db(v(out_low) - v(vref_low))
meas ac psr_high_1khz_db find gain_high_db at = 1k
meas ac psr_low_1khz_db find gain_low_db at = 1k
meas ac psr_high_db max gain_high_db from = 1 to = 100meg
meas ac psr_low_db max gain_low_db from = 1 to = 100meg

* band in which the transfer exceeds 0 dB, first rise and last fall; an empty band prints 0 for
* both edges, and a band open at either end of the sweep voids the run by a failed measure
if psr_high_db > 0
  meas ac high_rise when gain_high_db = 0 rise = 1 from = 1 to = 100meg
  meas ac high_fall when gain_high_db = 0 fall = last from = 1 to = 100meg
  let band_high_from_khz = high_rise / 1e3
  let band_high_to_khz = high_fall / 1e3
else
  let band_high_from_khz = 0
  let band_high_to_khz = 0
end
if psr_low_db > 0
  meas ac low_rise when gain_low_db = 0 rise = 1 from = 1 to = 100meg
  meas ac low_fall when gain_low_db = 0 fall = last from = 1 to = 100meg
  let band_low_from_khz = low_rise / 1e3
  let band_low_to_khz = low_fall / 1e3
else
  let band_low_from_khz = 0
  let band_low_to_khz = 0
end

set wr_singlescale
set wr_vecnames
wrdata psr.txt gain_high_db gain_low_db
print psr_high_1khz_db psr_low_1khz_db psr_high_db psr_low_db
print band_high_from_khz band_high_to_khz band_low_from_khz band_low_to_khz
.endc
.end
