* ulutia_input_stage
.subckt ulutia_input_stage vdd vss vbp inp inn out1

* tail, two mirror units of two fingers each
xpt1a tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpt1b tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpt2a tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpt2b tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58

* input pair, 4 x 50/2 a side
* lvt with the bulk on vdd: the body effect lifts the common source, so the pair keeps
* its VSD above the nmos mirror at fast_hot with inp at 0.36 V
xpa1 diode inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa2 diode inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa3 diode inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpa4 diode inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb1 out1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb2 out1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb3 out1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpb4 out1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58

* nmos mirror load, 30 um2 a side for flicker noise
* 3.75/4 sits near the second stage's current density, so the systematic offset is small
xna1 diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=4 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xna2 diode diode vss vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=4 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xnb1 out1 diode vss vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=4 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
xnb2 out1 diode vss vss sky130_fd_pr__nfet_01v8_lvt w=3.75 l=4 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
.ends
