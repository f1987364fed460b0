* ulutia feedback network for the model: admittances in both ranges and switch resistances

.option num_threads=1

vsup vdd 0 {vdd}
vgnd vss 0 0

* both ports held at their operating points
vinn inn 0 dc {2*vdd/9} ac 0
voa oa 0 dc {2*vdd/9} ac 1
iout out 0 dc 0
vrange range_lo 0 0

xfb vdd vss inn oa out range_lo ulutia_feedback

.control
set filetype=ascii

* high range
op
let supply = v(vdd)
set supply_value = $&supply
ac dec 20 10 10meg
write feedback_ac.raw i(vinn) i(voa)
alter voa ac = 0
alter vinn ac = 1
ac dec 20 10 10meg
set appendwrite
write feedback_ac.raw i(vinn) i(voa)

op
let s1_zero = v(oa) - v(out)
set high_zero = $curplot
alter iout dc = 1u
op
let ron_sense_high = (v(oa) - v(out) - {$high_zero}.s1_zero) / 1u
set high_step = $curplot

* low range
alter iout dc = 0
alter vrange dc = $supply_value
alter vinn ac = 0
alter voa ac = 1
ac dec 20 10 10meg
write feedback_ac.raw i(vinn) i(voa)
alter voa ac = 0
alter vinn ac = 1
ac dec 20 10 10meg
write feedback_ac.raw i(vinn) i(voa)

op
let f2_zero = v(oa) - v(xfb.s2)
let s2_zero = v(xfb.s2) - v(out)
set low_zero = $curplot
alter iout dc = 1u
op
let ron_force_low = (v(oa) - v(xfb.s2) - {$low_zero}.f2_zero) / 1u
let ron_sense_low = (v(xfb.s2) - v(out) - {$low_zero}.s2_zero) / 1u
let ron_sense_high = {$high_step}.ron_sense_high
print ron_sense_high ron_force_low ron_sense_low
.endc
.end
