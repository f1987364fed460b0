* ulutia_output_stage
.subckt ulutia_output_stage vdd vss vbp out1 oa

* common source, gm2 about six times gm1
* near the nmos mirror's current density, which keeps the systematic offset small
xn1 oa out1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58
xn2 oa out1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=4.35 as=4.35 pd=30.58 ps=30.58

* load, ten mirror units of two fingers each, 50 uA
xp1a oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp1b oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp2a oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp2b oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp3a oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp3b oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp4a oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp4b oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp5a oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp5b oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp6a oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp6b oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp7a oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp7b oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp8a oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp8b oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp9a oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp9b oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp10a oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp10b oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58

* miller capacitor, 3.6 pF for about 4 MHz of gbw
* no nulling resistor: the right-half-plane zero at gm2/Cc costs about 10 deg
xcc1 out1 oa sky130_fd_pr__cap_mim_m3_1 w=29.86 l=29.86
xcc2 out1 oa sky130_fd_pr__cap_mim_m3_1 w=29.86 l=29.86
.ends
