* ulutia output offset in the dark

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
op
let offset_mv = 1e3 * (v(out) - v(vref))

* the photodiode's own dark current (junction and shunt) is part of the offset
let pd_dark_pa = 1e12 * (v(pd) / 1g - @d.xpd.dj[id])
print offset_mv pd_dark_pa
.endc
.end
