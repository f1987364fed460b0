* ulutia full-scale pulses in both ranges, and a range change under 0.9 uA

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

.param full_high=0.9u full_low=9u

* high range, full-scale pulse from 20 us to 60 us with 100 ns edges
xhigh vdd vss ibias pd_high out_high vref_high range_high ulutia
xpd_high pd_high vss bench_photodiode
xs_high out_high vss bench_sampler
vrange_high rsrc_high vss 0
rrange_high rsrc_high range_high 1k
iin_high pd_high vss pwl(0 0 20u 0 20.1u {full_high} 60u {full_high} 60.1u 0)

* low range, the same pulse at its own full scale
iref_low ibias_low vss 5u
rref_low ibias_low vss 100meg
xlow vdd vss ibias_low pd_low out_low vref_low range_low ulutia
xpd_low pd_low vss bench_photodiode
xs_low out_low vss bench_sampler
vrange_low rsrc_low vss {vdd}
rrange_low rsrc_low range_low 1k
iin_low pd_low vss pwl(0 0 20u 0 20.1u {full_low} 60u {full_low} 60.1u 0)

* range change: 0.9 uA from 10 us, low range from 30 us to 60 us, 2 ns edges through 1 kohm
iref_change ibias_change vss 5u
rref_change ibias_change vss 100meg
xchange vdd vss ibias_change pd_change out_change vref_change range_change ulutia
xpd_change pd_change vss bench_photodiode
xs_change out_change vss bench_sampler
vrange_change rsrc_change vss pwl(0 0 30u 0 30.002u {vdd} 60u {vdd} 60.002u 0)
rrange_change rsrc_change range_change 1k
iin_change pd_change vss pwl(0 0 10u 0 10.1u {full_high})

.csparam full_high_a={full_high}
.csparam full_low_a={full_low}

.control
save v(out_high) v(vref_high) v(out_low) v(vref_low) v(out_change) v(vref_change) v(range_change)
tran 20n 100u 0 50n
let vo_high = v(out_high) - v(vref_high)
let vo_low = v(out_low) - v(vref_low)
let vo_change = v(out_change) - v(vref_change)
let range_pin = v(range_change)

meas tran dark_high avg vo_high from = 16u to = 20u
meas tran full_high_v avg vo_high from = 56u to = 60u
meas tran dark_low avg vo_low from = 16u to = 20u
meas tran full_low_v avg vo_low from = 56u to = 60u
let zt_high_kohm = (full_high_v - dark_high) / full_high_a / 1e3
let zt_low_kohm = (full_low_v - dark_low) / full_low_a / 1e3

* range changes settled to 0.1% of full scale (0.9 mV)
meas tran low_level avg vo_change from = 56u to = 60u
meas tran high_level avg vo_change from = 96u to = 100u
let to_low = abs(vo_change - low_level)
let to_high = abs(vo_change - high_level)
meas tran low_settled when to_low = 0.0009 fall = last from = 30u to = 60u
meas tran high_settled when to_high = 0.0009 fall = last from = 60u to = 100u
let range_settle_low_us = (low_settled - 30u) * 1e6
let range_settle_high_us = (high_settled - 60u) * 1e6

set wr_singlescale
set wr_vecnames
wrdata pulse.txt vo_high vo_low vo_change range_pin
print zt_high_kohm zt_low_kohm range_settle_low_us range_settle_high_us
.endc
.end
