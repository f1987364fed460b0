* ulutia range changes at full scale of the 1 Mohm range

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss ibias pd out vref range_lo ulutia
xpd pd vss bench_photodiode
xs out vss bench_sampler
iin pd vss dc 0.9u

* to the 100 kohm range at 30 us and back at 60 us, 2 ns edges through 1 kohm
vrange rsrc vss pwl(0 0 30u 0 30.002u {vdd} 60u {vdd} 60.002u 0)
rrange rsrc range_lo 1k

.control
save v(out) v(vref) v(range_lo)
tran 5n 100u 0 20n
let vo = v(out) - v(vref)

* levels over the last 4 us before each change and at the end
meas tran low_level avg vo from = 56u to = 60u
meas tran high_level avg vo from = 96u to = 100u

* settling to 0.1% of full scale (0.9 mV) from each edge. a channel still outside the band in
* the 6 us before its level window moves its search past that window, so the measure fails
* and voids the run rather than returning an earlier crossing
let to_low = abs(vo - low_level)
let to_high = abs(vo - high_level)
meas tran late_low max to_low from = 50u to = 56u
meas tran late_high max to_high from = 90u to = 96u
let start_low = 30u + 30u * (late_low >= 0.0009)
let start_high = 60u + 40u * (late_high >= 0.0009)
meas tran low_settled when to_low = 0.0009 fall = last from = $&start_low to = 56u
meas tran high_settled when to_high = 0.0009 fall = last from = $&start_high to = 96u
let settle_to_low_us = 1e6 * (low_settled - 30u)
let settle_to_high_us = 1e6 * (high_settled - 60u)

* excursion past the new level after each change, and the step against the travel at the
* change to the 1 Mohm range (the output first falls below the old low level)
meas tran low_min min vo from = 30u to = 56u
meas tran high_max max vo from = 60u to = 96u
meas tran edge_min min vo from = 60u to = 70u
let undershoot_to_low_mv = 1e3 * abs(low_level - low_min)
let overshoot_to_high_mv = 1e3 * abs(high_max - high_level)
let dip_to_high_mv = 1e3 * abs(low_level - edge_min)

let range_pin = v(range_lo)
set wr_singlescale
set wr_vecnames
wrdata range.txt vo range_pin
print settle_to_high_us settle_to_low_us undershoot_to_low_mv overshoot_to_high_mv dip_to_high_mv
.endc
.end
