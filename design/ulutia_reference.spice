* ulutia_reference
.subckt ulutia_reference vdd vss vref

* divider, 2/9 of vdd from nine 25 kohm units
xr1 vdd t1 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr4 t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr6 t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr7 t6 vref vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr8 vref t7 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr9 t7 vss vss sky130_fd_pr__res_high_po w=1.41 l=107.35

* decoupling, 20 pF
* kept fast on purpose: a sagging rail drags pd through vref, and the photodiode's charging
* current through the feedback resistor must be over before the sampler reads
xc1 vref vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xc2 vref vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5

* estimated wire load
cw1 vref vss 30f
.ends
