* ulutia_output_stage
.subckt ulutia_output_stage vdd vss vbp out1 oa

* common source, 2 x 4/0.5 lvt at 40 uA, gm2 about 530 uS (gm/Id 13)
* its VGS sits within 20 mV of the mirror's, which keeps the systematic offset small
xn1 oa out1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn2 oa out1 vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* load, eight mirror units for 40 uA
xp1 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp3 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp4 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp5 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp6 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp7 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp8 oa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* miller capacitor, 3.1 pF for a GBW near 4.6 MHz with gm1 of 89 uS
* no nulling resistor: gm2 of six times gm1 keeps the zero past 25 MHz
xcc out1 oa sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* estimated wire load
cw1 oa vss 40f
cw2 out1 vss 15f
.ends
