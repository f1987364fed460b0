* tian's return ratio
* in: tian_vx and tian_vy, the voltages either side of the injection source in the voltage
* run, and tian_i, the current through that source in the current run
.control
let tian_tv = -tian_vy / tian_vx
let tian_ti = tian_i / (1 - tian_i)
let tian_loop = (tian_tv * tian_ti - 1) / (tian_tv + tian_ti + 2)
.endc
