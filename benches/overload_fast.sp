* ulutia overload with 100 ns edges in both directions and its recovery, both ranges

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

* an led driver's edge, and no dac trial is faster
.param edge=100n
.include $ROOT/benches/overload_cases.spice

.control
tran 10n 140u 0 50n
source $ROOT/benches/overload_figures.inc
print vmax_v pd_excursion_v recovery_high_us recovery_low_us
.endc
.end
