* ulutia_input_stage differential transconductance

.option num_threads=1
.include $ROOT/design/ulutia_input_stage.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* tail bias, one mirror unit fed with the 5 uA reference
* as drawn, two 16/2 fingers, which the kit models 2.6% stronger than one 32/2 device at tt,
* and the bias leaf extracts its diode as these two fingers
xpb1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpb2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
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
