* ulutia opamp for the model: loaded gain, input capacitance, output range and supply current

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/benches/fixture.spice

* feedback resistor for the operating point, oa at half scale
xref vdd vss vref ulutia_reference
xamp vdd vss ibias vref inn oa vbp ulutia_amp
rf inn oa 1meg
iin vss inn dc -0.45u ac 1

* the sampler through a sense switch, as the channel loads oa in the high range
rsense oa out {ron_sense}
xs out vss bench_sampler

.control
set filetype=ascii
op
let vsg = v(vdd) - v(ibias)
let idd = -i(vsup)
let vdd_pin = v(vdd)
print vsg idd vdd_pin

ac dec 20 10 100meg
write opamp_ac.raw v(inn) v(oa) v(vref)

* output range, driven past both rails
dc iin -3u 3u 10n
meas dc oa_min min v(oa)
meas dc oa_max max v(oa)
print oa_min oa_max
.endc
.end
