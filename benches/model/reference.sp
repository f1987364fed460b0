* ulutia reference for the model: divider ratio and output admittance

.option num_threads=1

vsup vdd 0 {vdd}
vgnd vss 0 0
iload vss vref dc 0 ac 1

xref vdd vss vref ulutia_reference

.control
set filetype=ascii
op
let ratio = v(vref) / v(vdd)
print ratio
ac dec 20 10 100meg
write reference_ac.raw v(vref)
.endc
.end
