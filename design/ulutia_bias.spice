* ulutia_bias
.subckt ulutia_bias vdd vss ibias vbp

* pmos mirror unit, two 16/2 fingers sharing the drain
* weak inversion at 5 uA, so every copy stays saturated down to about 0.15 V
xp1a ibias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xp1b ibias vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58

* gate filter, one 55.6 kohm unit into 2 pF
* named as the 1.41 um variant, because Magic extracts that width under this name
xr1 ibias vbp vss sky130_fd_pr__res_high_po_1p41 l=240.02

* filter capacitor, two 22 um units (the kit's mim stops at 30 um)
xc1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends
