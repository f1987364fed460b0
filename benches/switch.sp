* ulutia feedback switches, on-resistance over the swing and off leakage into s2

.option num_threads=1

vsup vdd 0 {vdd}
vgnd vss 0 0

* range pin through 1 kohm, high range first
vrange range_drive 0 0
rrange range_drive range_lo 1k

* amplifier side held, out fed by a test current
vinn inn 0 {2*vdd/9}
voa oa 0 {vdd-0.2}
itest 0 out dc 0

xfb vdd vss inn oa out range_lo ulutia_feedback

.control
* high range, oa at vdd - 0.2 V and out with it through s1
op
let s2 = v(xfb.s2)
set high_bias = $curplot
let supply = v(vdd)
let top = supply - 0.15
set supply_value = $&supply
set top_value = $&top

* low range at the same bias, which gives r2 at this corner
alter vrange dc = $supply_value
op
let s2 = v(xfb.s2)
set low_bias = $curplot

* f2 and s2 in the low range, 1 uA stepped into out
dc voa 0.3 $top_value 0.01
let s2 = v(xfb.s2)
set low_zero = $curplot
alter itest dc = 1u
dc voa 0.3 $top_value 0.01
let s2 = v(xfb.s2)
set low_step = $curplot

* s1 in the high range
alter vrange dc = 0
dc voa 0.3 $top_value 0.01
set high_step = $curplot
alter itest dc = 0
dc voa 0.3 $top_value 0.01
set high_zero = $curplot

* the current into s2 in the high range is its drop across r2
* abs because at slow_hot the nmos junctions draw more out of s2 than the pfets leak in
let r2 = ({$low_bias}.s2 - {$low_bias}.inn) / ({$low_bias}.i(vinn) - {$high_bias}.i(vinn))
let leak_high_na = abs(({$high_bias}.s2 - {$high_bias}.inn) / r2) * 1e9

let ron_f2 = ({$low_step}.s2 - {$low_zero}.s2) / ({$low_step}.i(voa) - {$low_zero}.i(voa))
let ron_s2 = (({$low_step}.out - {$low_step}.s2) - ({$low_zero}.out - {$low_zero}.s2)) / 1u
let ron_s1 = (({$high_step}.out - {$high_step}.oa) - ({$high_zero}.out - {$high_zero}.oa)) / 1u
let ron_f2_max_kohm = vecmax(ron_f2) / 1e3
let ron_s1_max_kohm = vecmax(ron_s1) / 1e3
let ron_s2_max_kohm = vecmax(ron_s2) / 1e3

print ron_f2_max_kohm ron_s1_max_kohm ron_s2_max_kohm leak_high_na
.endc
.end
