* ulutia loop gain of the whole channel in both ranges, photodiode and sampler in place

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/benches/fixture.spice

* high range, loop broken at the amplifier's inverting input
xref_high vdd vss vref_high ulutia_reference
xamp_high vdd vss ibias vref_high inn_high oa_high vbp_high ulutia_amp
xfb_high vdd vss pd_high oa_high out_high range_high ulutia_feedback
xpd_high pd_high vss bench_photodiode
xs_high out_high vss bench_sampler
vrange_high rsrc_high vss 0
rrange_high rsrc_high range_high 1k
vinj_high inn_high pd_high dc 0 ac 1
iinj_high vss inn_high dc 0 ac 0

* low range
xbias_low ibias_low vss bench_bias
xref_low vdd vss vref_low ulutia_reference
xamp_low vdd vss ibias_low vref_low inn_low oa_low vbp_low ulutia_amp
xfb_low vdd vss pd_low oa_low out_low range_low ulutia_feedback
xpd_low pd_low vss bench_photodiode
xs_low out_low vss bench_sampler
vrange_low rsrc_low vss {vdd}
rrange_low rsrc_low range_low 1k
vinj_low inn_low pd_low dc 0 ac 1
iinj_low vss inn_low dc 0 ac 0

.control
op
ac dec 40 10 1g
alter vinj_high ac = 0
alter vinj_low ac = 0
alter iinj_high ac = 1
alter iinj_low ac = 1
ac dec 40 10 1g

let tian_vx = ac1.v(inn_high)
let tian_vy = ac1.v(pd_high)
let tian_i = i(vinj_high)
source $ROOT/benches/tian.inc
let lg_high = tian_loop
let tian_vx = ac1.v(inn_low)
let tian_vy = ac1.v(pd_low)
let tian_i = i(vinj_low)
source $ROOT/benches/tian.inc
let lg_low = tian_loop

let lg_high_db = db(lg_high)
let lg_high_ph = 180 / pi * cph(lg_high)
let lg_low_db = db(lg_low)
let lg_low_ph = 180 / pi * cph(lg_low)
meas ac f_high when lg_high_db = 0 fall = 1
meas ac ph_high find lg_high_ph when lg_high_db = 0 fall = 1
meas ac f_low when lg_low_db = 0 fall = 1
meas ac ph_low find lg_low_ph when lg_low_db = 0 fall = 1
let pm_high_deg = 180 + ph_high
let pm_low_deg = 180 + ph_low
let crossing_high_khz = f_high / 1e3
let crossing_low_khz = f_low / 1e3
set wr_singlescale
set wr_vecnames
wrdata tia_loop.txt lg_high_db lg_high_ph lg_low_db lg_low_ph
print pm_high_deg pm_low_deg crossing_high_khz crossing_low_khz
.endc
.end
