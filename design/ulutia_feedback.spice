* ulutia_feedback
.subckt ulutia_feedback vdd vss inn oa out range_lo

* r1, 18 units from inn to oa
* l=240.02 makes one unit 55.56 kohm at tt and 27 C, head resistance included
* the 1.41 um body is named by its width, as magic extracts it, and l is the
* length of the resistor marker, the drawn body plus 0.08 um into each head
xr1 inn t1 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr2 t1 t2 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr3 t2 t3 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr4 t3 t4 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr5 t4 t5 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr6 t5 t6 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr7 t6 t7 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr8 t7 t8 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr9 t8 t9 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr10 t9 t10 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr11 t10 t11 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr12 t11 t12 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr13 t12 t13 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr14 t13 t14 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr15 t14 t15 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr16 t15 t16 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr17 t16 t17 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr18 t17 oa vss sky130_fd_pr__res_high_po_1p41 l=240.02

* r2, 2 units from s2 to inn
xr19 s2 t18 vss sky130_fd_pr__res_high_po_1p41 l=240.02
xr20 t18 inn vss sky130_fd_pr__res_high_po_1p41 l=240.02

* cf1, 4 x 0.5 pF with bottom plates on oa
* 0.5 pF is the largest unit that divides both capacitors. the body capacitance of r1
* (0.7 pF, distributed) takes a sixth of itself off the feedback admittance, so 2 pF of
* mim nets 1.93 pF. a rail sag drags pd through vref, and the dip decays with r1 cf1:
* with 5 units the error 20 us after a sag was 0.1% at slow_hot
xcf1 inn oa sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf2 inn oa sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf3 inn oa sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf4 inn oa sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* cf2, 9 x 0.5 pF, bottom plates on s2, so the low range keeps 6.5 pF
xcf5 inn s2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf6 inn s2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf7 inn s2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf8 inn s2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf9 inn s2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf10 inn s2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf11 inn s2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf12 inn s2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcf13 inn s2 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* range inverter, standard vt since range_lo swings rail to rail
* 1/0.15 and 2/0.15 charge the 0.5 pF of switch gates on range_hi in a few ns
xinvn range_hi range_lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp range_hi range_lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* all switches are lvt. with standard vt and body effect the two thresholds add up to more
* than the supply at slow_cold, and neither device conducts in mid-swing
* l=1 on both: the short lvt nfet has the higher threshold (reverse short-channel effect),
* and for the same ron a pfet of l=0.5 leaks about five times more at fast_hot

* force switch f2, oa to s2, on in the low range
* 60/1 and 40/1 hold 1.5 kohm at slow_cold near 1 V, where both devices are weakest
xf2n1 oa range_lo s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2n2 oa range_lo s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2n3 oa range_lo s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2n4 oa range_lo s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2n5 oa range_lo s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2n6 oa range_lo s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2p1 oa range_hi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2p2 oa range_hi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2p3 oa range_hi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2p4 oa range_hi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sense switches, one 10/1 pair each, under 7 kohm at slow_cold
* the s2 switch is kept small because in the high range its off leakage reaches inn through r2
xs1n oa range_hi out vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1p oa range_lo out vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2n s2 range_lo out vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2p s2 range_hi out vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends
