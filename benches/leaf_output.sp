* ulutia_output_stage drain current and transconductance at mid-supply

.option num_threads=1
.include $ROOT/design/ulutia_output_stage.spice

vsup vdd 0 {vdd}
vgnd vss 0 0
vmeter vdd stage_vdd 0

* load bias, one mirror unit fed with the 5 uA reference
* as drawn, two 16/2 fingers, which the kit models 2.6% stronger than one 32/2 device at tt,
* and the bias leaf extracts its diode as these two fingers
xpb1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpb2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
iref vbp vss 5u

vin out1 vss dc 0.5 ac 1
vmid oa vss dc {vdd/2}
xdut stage_vdd vss vbp out1 oa ulutia_output_stage

.control
* find the gate voltage at which no current flows into the held output
dc vin 0.2 1.0 1m
meas dc out1_v when i(vmid) = 0
alter vin dc = out1_v
op
let id_ua = 1e6 * i(vmeter)
print id_ua
ac lin 1 10 10
let gm2_us = 1e6 * abs(i(vmid))
print gm2_us
.endc
.end
