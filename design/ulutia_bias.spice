* ulutia_bias
.subckt ulutia_bias vdd ibias vbp

* pmos mirror unit, weak to moderate inversion at 5 uA so every copy saturates down to 0.15 V
xp1 ibias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* gate filter, one 55.6 kohm unit into 2 pF of mim and the gates of the 13 mirror units
* it keeps the reference source's noise and edges off every mirror copy
* the block has no vss, so the unit sits over the mirror's n-well and its body is vdd
xr1 ibias vbp vdd sky130_fd_pr__res_high_po w=1.41 l=240.02
xc1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* estimated wire load
cw1 vbp vdd 20f
cw2 ibias vdd 10f
.ends
