* ulutia overload cases in both ranges and directions

.param full_high=0.9u full_low=9u

* end of the fall to half scale, from which recovery is timed
.csparam recovery_from = {110u + edge}

* high range, 10x full scale for 100 us, then half scale
xa vdd vss ibias pd_a out_a vref_a range_a ulutia
xpd_a pd_a vss bench_photodiode
xs_a out_a vss bench_sampler
vrange_a rsrc_a vss 0
rrange_a rsrc_a range_a 1k
iin_a pd_a vss pwl(0 0 10u 0 {10u+edge} {10*full_high} 110u {10*full_high} {110u+edge} {full_high/2})

* low range, 10x full scale for 100 us, then half scale
* range_lo is driven high from the channel's own rail, as a gate on that rail would drive it.
* from the ideal source it sat 2 mV above the rail behind the supply's 5 ohm, and the output's
* own edges, coupled through f2's gates, lifted it past 1.98 V at the fast corners
iref_b ibias_b vss 5u
rref_b ibias_b vss 100meg
xb vdd vss ibias_b pd_b out_b vref_b range_b ulutia
xpd_b pd_b vss bench_photodiode
xs_b out_b vss bench_sampler
vrange_b rsrc_b vdd 0
rrange_b rsrc_b range_b 1k
iin_b pd_b vss pwl(0 0 10u 0 {10u+edge} {10*full_low} 110u {10*full_low} {110u+edge} {full_low/2})

* high range, 127 lsb pushed into pd, then 127 lsb drawn out (14x full scale)
iref_c ibias_c vss 5u
rref_c ibias_c vss 100meg
xc vdd vss ibias_c pd_c out_c vref_c range_c ulutia
xpd_c pd_c vss bench_photodiode
xs_c out_c vss bench_sampler
vrange_c rsrc_c vss 0
rrange_c rsrc_c range_c 1k
ipush_c vss pd_c pwl(0 0 10u 0 {10u+edge} {127/9*full_high} 40u {127/9*full_high} {40u+edge} 0)
iin_c pd_c vss pwl(0 0 70u 0 {70u+edge} {127/9*full_high} 100u {127/9*full_high} {100u+edge} 0)

* low range, 127 lsb pushed into pd, then 127 lsb drawn out (14x full scale)
iref_d ibias_d vss 5u
rref_d ibias_d vss 100meg
xd vdd vss ibias_d pd_d out_d vref_d range_d ulutia
xpd_d pd_d vss bench_photodiode
xs_d out_d vss bench_sampler
vrange_d rsrc_d vdd 0
rrange_d rsrc_d range_d 1k
ipush_d vss pd_d pwl(0 0 10u 0 {10u+edge} {127/9*full_low} 40u {127/9*full_low} {40u+edge} 0)
iin_d pd_d vss pwl(0 0 70u 0 {70u+edge} {127/9*full_low} 100u {127/9*full_low} {100u+edge} 0)
