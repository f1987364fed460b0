* ulutia_output_stage
.subckt ulutia_output_stage vdd vss vbp out1 oa

* common source, gm2 about six times gm1
* near the nmos mirror's current density, which keeps the systematic offset small
xn1 oa out1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xn2 oa out1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* load, ten mirror units for 50 uA
xp1 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xp2 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xp3 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xp4 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xp5 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xp6 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xp7 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xp8 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xp9 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xp10 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=4.64 as=9.28 pd=32.58 ps=65.16

* miller capacitor, 3.6 pF for about 4 MHz of gbw
* no nulling resistor: the right-half-plane zero at gm2/Cc costs about 10 deg
xcc1 out1 oa sky130_fd_pr__cap_mim_m3_1 w=29.86 l=29.86
xcc2 out1 oa sky130_fd_pr__cap_mim_m3_1 w=29.86 l=29.86
.ends
