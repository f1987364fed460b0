* ulutia dark supply current

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss ibias pd out vref range_lo ulutia
xpd pd vss bench_photodiode
xs out vss bench_sampler
vrange rsrc vss 0
rrange rsrc range_lo 1k

.control
tran 10n 20u 0 50n
meas tran idd avg i(vsup) from = 10u to = 20u
let idd_ua = -idd * 1e6
print idd_ua
.endc
.end
