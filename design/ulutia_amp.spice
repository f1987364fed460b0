* ulutia_amp
.subckt ulutia_amp vdd vss ibias inp inn oa vbp
xbias vdd vss ibias vbp ulutia_bias
xin vdd vss vbp inp inn out1 ulutia_input_stage
xout vdd vss vbp out1 oa ulutia_output_stage

* estimated load of the wires between the leaves, which are not drawn
cw1 vbp vss 20f
cw2 ibias vss 10f
cw3 out1 vss 15f
cw4 inp vss 10f
.ends
