* ulutia_feedback
.subckt ulutia_feedback vdd vss inn oa out range_lo

* r1, 18 units from inn to oa
* l is the resistor marker's length, as Magic extracts it: 55.56 kohm a unit at tt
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
* r1's distributed body takes a sixth of its 0.7 pF off the feedback, so 2 pF nets 1.93 pF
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

* range inverter
* 4/0.15 holds range_hi at vss while oa's overload edges kick it through the 200 um of
* split f2 and s2 pfet gates. 1/0.15 let it dip about 2 mV below vss at fast_cold, past the
* 1.98 V that the overload row allows across a switch
xinvn range_hi range_lo vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinvp range_hi range_lo vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switches are lvt, because standard thresholds with body effect add up to more than
* the supply at slow_cold and leave mid-swing open. l=1 keeps the pfets' leakage low at fast_hot.
* the nfets gated by range_lo are 6/0.5: their channel couples oa's slew onto the pin, which
* the system drives through about 1 kohm, and 10/1 lifted it 2.7 mV above vdd on a 100 ns overload

* force switch f2, oa to s2, on in the low range
* 36/0.5 and two 80/1 halves in series hold 1.7 kohm at slow_cold near 1 V, where both sides are weakest
xf2n1 oa range_lo s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xf2n2 oa range_lo s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xf2n3 oa range_lo s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xf2n4 oa range_lo s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xf2n5 oa range_lo s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xf2n6 oa range_lo s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* the pfet side is split in two with its middle pulled to vss in the high range.
* a pfet gated at vdd leaks from oa once oa comes within 0.2 V of vdd (0.75 nA per 10/1 at ff,
* 105 C, 1.62 V, oa at 105% of full scale), and through r2 that moved the 105% step 0.3 %FS
xf2pa1 oa range_hi f2mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pa2 oa range_hi f2mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pa3 oa range_hi f2mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pa4 oa range_hi f2mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pa5 oa range_hi f2mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pa6 oa range_hi f2mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pa7 oa range_hi f2mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pa8 oa range_hi f2mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pb1 f2mid range_hi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pb2 f2mid range_hi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pb3 f2mid range_hi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pb4 f2mid range_hi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pb5 f2mid range_hi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pb6 f2mid range_hi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pb7 f2mid range_hi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2pb8 f2mid range_hi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long and standard, so its current at a range change peaks at 42 uA (fast_cold)
xf2sh f2mid range_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense switches, 10/1 (s2's nfet 6/0.5) and two 20/1 halves in series, under 8 kohm at slow_cold
* s2's pfet side is split like f2's, because in the high range its leakage reaches inn through r2
xs1n oa range_hi out vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs1p oa range_lo out vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2n s2 range_lo out vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2pa1 out range_hi s2mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2pa2 out range_hi s2mid vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2pb1 s2mid range_hi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2pb2 s2mid range_hi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xs2sh s2mid range_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
