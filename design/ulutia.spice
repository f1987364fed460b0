* ulutia
.subckt ulutia vdd vss ibias pd out vref range_lo
xamp vdd vss ibias vref pd oa ulutia_amp
xfb vdd vss pd oa out range_lo ulutia_feedback
xref vdd vss vref ulutia_reference
.ends
