* ulutia
.subckt ulutia vdd vss ibias pd out vref range_lo
xamp vdd vss ibias vref pd oa ulutia_amp
xfb vdd vss pd oa out range_lo ulutia_feedback
xref vdd vss vref ulutia_reference

* estimated load of the wires between the leaves, which are not drawn
cw1 oa vss 40f
cw2 pd vss 10f
cw3 out vss 20f
.ends
