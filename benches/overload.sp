* ulutia overload in both directions and its recovery, both ranges

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

* overload edges of 5 us, slow enough for the opamp to slew oa to its rail before the clamp
* takes pd; overload_fast repeats the cases with 100 ns edges
.param edge=5u
.include $ROOT/benches/overload_cases.spice

.control
tran 10n 140u 0 50n
source $ROOT/benches/overload_figures.inc

* ringing of the clamped state, once the overload current has stopped moving: after the deepest
* point, the swing back past the settled level, in % of the clamp step from vref. the deepest point
* is searched up to 5 us before the end of the hold, so the swing back always has a window
let lift_a = v(pd_a) - v(vref_a)
let lift_b = v(pd_b) - v(vref_b)
let lift_c = v(pd_c) - v(vref_c)
let lift_d = v(pd_d) - v(vref_d)
meas tran level_a avg lift_a from = 100u to = 110u
meas tran level_b avg lift_b from = 100u to = 110u
meas tran level_push_c avg lift_c from = 35u to = 40u
meas tran level_push_d avg lift_d from = 35u to = 40u
meas tran level_pull_c avg lift_c from = 95u to = 100u
meas tran level_pull_d avg lift_d from = 95u to = 100u
meas tran deep_a min_at lift_a from = 15u to = 105u
meas tran deep_b min_at lift_b from = 15u to = 105u
meas tran deep_push_c max_at lift_c from = 15u to = 35u
meas tran deep_push_d max_at lift_d from = 15u to = 35u
meas tran deep_pull_c min_at lift_c from = 75u to = 95u
meas tran deep_pull_d min_at lift_d from = 75u to = 95u
meas tran back_a_max max lift_a from = $&deep_a to = 110u
meas tran back_b_max max lift_b from = $&deep_b to = 110u
meas tran back_push_c min lift_c from = $&deep_push_c to = 40u
meas tran back_push_d min lift_d from = $&deep_push_d to = 40u
meas tran back_pull_c max lift_c from = $&deep_pull_c to = 100u
meas tran back_pull_d max lift_d from = $&deep_pull_d to = 100u
let ring = vector(6)
let ring[0] = 100 * abs(back_a_max - level_a) / abs(level_a)
let ring[1] = 100 * abs(back_b_max - level_b) / abs(level_b)
let ring[2] = 100 * abs(back_push_c - level_push_c) / abs(level_push_c)
let ring[3] = 100 * abs(back_push_d - level_push_d) / abs(level_push_d)
let ring[4] = 100 * abs(back_pull_c - level_pull_c) / abs(level_pull_c)
let ring[5] = 100 * abs(back_pull_d - level_pull_d) / abs(level_pull_d)
let ring_pct = vecmax(ring)

print vmax_v pd_excursion_v recovery_high_us recovery_low_us ring_pct
print level_a level_b level_push_c level_push_d level_pull_c level_pull_d
.endc
.end
