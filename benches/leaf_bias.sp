* ulutia_bias diode voltage at the reference current

.option num_threads=1
.include $ROOT/design/ulutia_bias.spice

vsup vdd 0 {vdd}
vgnd vss 0 0
iref ibias vss 5u
xdut vdd vss ibias vbp ulutia_bias

.control
op
let vsg_v = v(vdd) - v(vbp)
print vsg_v
.endc
.end
