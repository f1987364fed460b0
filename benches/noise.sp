* ulutia input-referred noise in both ranges

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/design/ulutia.spice
.include $ROOT/benches/fixture.spice

xdut vdd vss ibias pd out vref range_lo ulutia
xpd pd vss bench_photodiode
xs out vss bench_sampler
vrange rsrc vss 0
rrange rsrc range_lo 1k
iin pd vss dc 0 ac 1

.csparam vdd_level={vdd}

.control
noise v(out) iin dec 20 10 30k 1
setplot noise2
set filetype=ascii
write noise_totals.raw
let in_rms_pa = 1e12 * inoise_total
print in_rms_pa

* the density over a wider sweep, for the datasheet
noise v(out) iin dec 20 1 10meg
setplot noise3
let density_fa = 1e15 * inoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.txt density_fa

* 100 kohm range, for the datasheet
alter vrange dc = $&vdd_level
noise v(out) iin dec 20 10 30k 1
setplot noise6
let in_rms_low_pa = 1e12 * inoise_total
print in_rms_low_pa
.endc
.end
