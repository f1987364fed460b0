* ulutia feedback network, dc transimpedance ratio of the two ranges

.option num_threads=1

vsup vdd 0 {vdd}
vgnd vss 0 0

* inn held at the reference, full-scale current forced into oa
vinn inn 0 {2*vdd/9}
ioa 0 oa dc 0.9u
vrange range_lo 0 0

xfb vdd vss inn oa out range_lo ulutia_feedback

.control
* high range, 0.9 uA through r1 and sensed at oa by s1
op
set high = $curplot

* low range, 9 uA shared by r1 and r2 through f2 and sensed at s2 by s2
let supply = v(vdd)
set supply_value = $&supply
alter vrange dc = $supply_value
alter ioa dc = 9u
op
set low = $curplot

let zt_high = ({$high}.v(out) - {$high}.v(inn)) / 0.9u
let zt_low = ({$low}.v(out) - {$low}.v(inn)) / 9u
let ratio_error_pct = abs(zt_high / zt_low - 10) * 10
print ratio_error_pct
.endc
.end
