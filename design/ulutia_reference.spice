* ulutia_reference
.subckt ulutia_reference vdd vss vref

* 2/9 of VDD from nine 25 kohm units, 8 uA at 1.8 V
xr1 vdd t1 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr4 t3 t4 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr6 t5 t6 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr7 t6 vref vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr8 vref t7 vss sky130_fd_pr__res_high_po w=1.41 l=107.35
xr9 t7 vss vss sky130_fd_pr__res_high_po w=1.41 l=107.35

* decoupling, 2 x 10 pF: the 39 kohm thevenin source corners near 200 kHz, above the noise band.
* vref follows a sagging rail within 0.8 us, so the photodiode's charging current through the
* feedback resistor dies out well before the 20 us at which the sag row is read. 40 pF gives a
* smaller dip but misses that row at slow_hot
xc1 vref vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xc2 vref vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5

* estimated wire load
cw1 vref vss 30f
.ends
