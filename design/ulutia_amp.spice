* ulutia_amp
.subckt ulutia_amp vdd vss ibias inp inn oa
xbias vdd ibias vbp ulutia_bias
xin vdd vss vbp inp inn out1 ulutia_input_stage
xout vdd vss vbp out1 oa ulutia_output_stage
.ends
