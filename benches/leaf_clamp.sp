* ulutia_clamp hold level at 127 uA each way, and its leakage into pd within the swing

.option num_threads=1
.include $ROOT/design/ulutia_clamp.spice

vsup vdd 0 {vdd}
vgnd vss 0 0
* vref at the divider's 2/9 of the supply, as in the channel
vref vref vss {2*vdd/9}

* one mirror unit fed with the 5 uA reference, as the bias leaf draws it
xpb1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpb2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
iref vbp vss 5u

* photocurrent overload, oa at its upper rail
voa_draw oa_draw vss {vdd}
xdraw vdd vss vbp vref oa_draw pd_draw ulutia_clamp
idraw pd_draw vss 127u

* current pushed into pd, oa at its lower rail
voa_push oa_push vss 0
xpush vdd vss vbp vref oa_push pd_push ulutia_clamp
ipush vss pd_push 127u

* idle, oa mid-supply and pd held at vref and 70 mV either side, about the most that pd
* moves on an in-range step
voa_idle oa_idle vss {vdd/2}
xidle vdd vss vbp vref oa_idle pd_idle ulutia_clamp
vpd_idle pd_idle vref 0
xabove vdd vss vbp vref oa_idle pd_above ulutia_clamp
vpd_above pd_above vref 70m
xbelow vdd vss vbp vref oa_idle pd_below ulutia_clamp
vpd_below pd_below vref -70m

.control
op
let draw_v = v(pd_draw) - v(vref)
let push_v = v(pd_push) - v(vref)
let hold_v = max(abs(draw_v), abs(push_v))

* current into pd, signed, then the largest magnitude
let leak_vref_na = -1e9 * i(vpd_idle)
let leak_above_na = -1e9 * i(vpd_above)
let leak_below_na = -1e9 * i(vpd_below)
let leak_na = max(abs(leak_vref_na), max(abs(leak_above_na), abs(leak_below_na)))
print hold_v draw_v push_v leak_na
print leak_vref_na leak_above_na leak_below_na
.endc
.end
