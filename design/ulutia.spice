* ulutia
.subckt ulutia vdd vss ibias pd out vref range_lo
xamp vdd vss ibias vref pd oa vbp ulutia_amp
xfb vdd vss pd oa out range_lo ulutia_feedback
xref vdd vss vref ulutia_reference
xclamp vdd vss vbp vref oa pd ulutia_clamp

* estimated load of the wires between the leaves, which are not drawn
cw1 oa vss 40f
cw2 pd vss 10f
cw3 out vss 20f

* the clamp's taps on oa, pd, vref and vbp
cw4 oa vss 15f
cw5 pd vss 20f
cw6 vref vss 15f
cw7 vbp vss 15f
.ends
