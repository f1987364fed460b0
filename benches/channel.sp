* ulutia power-up and a pulse train through both ranges

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss ibias pd out vref range_lo ulutia
xpd pd vss bench_photodiode
xs out vss bench_sampler

* range pin: low range from 180 us to 300 us and from 400 us to 420 us, 2 ns edges through 1 kohm
vrange rsrc vss pwl(0 0 180u 0 180.002u {vdd} 300u {vdd} 300.002u 0
+ 400u 0 400.002u {vdd} 420u {vdd} 420.002u 0)
rrange rsrc range_lo 1k

* pulses: high range full and half scale, low range full and half scale, high range full scale,
* then full scale of the high range held through two range changes
iin pd vss pwl(0 0 60u 0 60.1u 0.9u 100u 0.9u 100.1u 0
+ 120u 0 120.1u 0.45u 160u 0.45u 160.1u 0
+ 200u 0 200.1u 9u 230u 9u 230.1u 0
+ 250u 0 250.1u 4.5u 280u 4.5u 280.1u 0
+ 330u 0 330.1u 0.9u 370u 0.9u 370.1u 0
+ 380u 0 380.1u 0.9u 460u 0.9u 460.1u 0)

.csparam vdd_level={vdd}

.control
* supply ramps from 0 in 10 us
alter @vsup[pwl] = [ 0 0 10u $&vdd_level 1 $&vdd_level ]
tran 20n 460u 0 50n
let vo = v(out) - v(vref)

* each pulse against the 4 us before it, and against the nominal transimpedance
meas tran dark1 avg vo from = 56u to = 60u
meas tran top1 avg vo from = 96u to = 100u
meas tran dark2 avg vo from = 116u to = 120u
meas tran top2 avg vo from = 156u to = 160u
meas tran dark3 avg vo from = 196u to = 200u
meas tran top3 avg vo from = 226u to = 230u
meas tran dark4 avg vo from = 246u to = 250u
meas tran top4 avg vo from = 276u to = 280u
meas tran dark5 avg vo from = 326u to = 330u
meas tran top5 avg vo from = 366u to = 370u

let error1_pct = 100 * ((top1 - dark1) / (0.9u * 1meg) - 1)
let error2_pct = 100 * ((top2 - dark2) / (0.45u * 1meg) - 1)
let error3_pct = 100 * ((top3 - dark3) / (9u * 100k) - 1)
let error4_pct = 100 * ((top4 - dark4) / (4.5u * 100k) - 1)
let error5_pct = 100 * ((top5 - dark5) / (0.9u * 1meg) - 1)
let errors = vector(5)
let errors[0] = abs(error1_pct)
let errors[1] = abs(error2_pct)
let errors[2] = abs(error3_pct)
let errors[3] = abs(error4_pct)
let errors[4] = abs(error5_pct)
let gain_error_pct = vecmax(errors)

* power-up: dark output within 0.1% of full scale of its final value. here and below, a channel
* still outside the band just before its level window moves the search past the end of the
* window, so the measure fails and voids the run rather than returning an earlier crossing
let deviation = abs(vo - dark1)
meas tran late_dark max deviation from = 50u to = 56u
let start_dark = 60u * (late_dark >= 0.0009)
meas tran settled when deviation = 0.0009 fall = last from = $&start_dark to = 60u
let powerup_settle_us = 1e6 * max(settled - 10u, 0)

* range changes with 0.9 uA present: settling to 0.1% of full scale, and the dip below the low level
meas tran low_level avg vo from = 416u to = 420u
meas tran high_level avg vo from = 456u to = 460u
meas tran dip min vo from = 400u to = 420u
let to_low = abs(vo - low_level)
let to_high = abs(vo - high_level)
meas tran late_low max to_low from = 410u to = 416u
meas tran late_high max to_high from = 450u to = 456u
let start_low = 400u + 20u * (late_low >= 0.0009)
let start_high = 420u + 40u * (late_high >= 0.0009)
meas tran low_settled when to_low = 0.0009 fall = last from = $&start_low to = 420u
meas tran high_settled when to_high = 0.0009 fall = last from = $&start_high to = 456u
let range_settle_low_us = (low_settled - 400u) * 1e6
let range_settle_high_us = (high_settled - 420u) * 1e6
let range_dip_mv = 1e3 * abs(low_level - dip)

* the curves for the datasheet
let range_pin = v(range_lo)
set wr_singlescale
set wr_vecnames
wrdata channel.txt vo range_pin
print error1_pct error2_pct error3_pct error4_pct error5_pct gain_error_pct powerup_settle_us
print range_settle_low_us range_settle_high_us range_dip_mv
.endc
.end
