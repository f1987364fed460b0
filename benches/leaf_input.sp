* ulutia_input_stage differential transconductance

.option num_threads=1
.include $ROOT/design/ulutia_input_stage.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* tail bias, one mirror unit fed with the 5 uA reference
xpb vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
iref vbp vss 5u

vinp inp vss dc 0.4 ac 0.5
vinn inn vss dc 0.4 ac -0.5
vout out1 vss dc 0.6
xdut vdd vss vbp inp inn out1 ulutia_input_stage

.control
* hold out1 at the diode voltage, then read the short-circuit output current
op
alter vout dc = v(xdut.diode)
ac lin 1 1k 1k
let gm1_us = 1e6 * abs(i(vout))
print gm1_us
.endc
.end
