* ulutia_clamp
.subckt ulutia_clamp vdd vss vbp vref oa pd

* nmos bias, one mirror finger into an lvt diode
xpbias vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xnbias vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* window levels
* a chain of 23.85 kohm units from vh to vss whose centre tap is held at vref, so its current is
* vref over the chain and the window follows vref and not the resistor corner:
* vh = vref + 0.13 V, vl = vref - 0.08 V, and about vref - 0.01 V while oa is at its upper rail
* a follower, so the chain's current comes from vdd and not from the amplifier's output
xny vdd y vh vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt1 vh vt1 vss sky130_fd_pr__res_high_po_0p35 l=23
xrt2 vt1 mid vss sky130_fd_pr__res_high_po_0p35 l=23
* the short 0p69 piece sets how far below vref the lifted low level sits
xrb1 mid vlx vss sky130_fd_pr__res_high_po_0p69 l=3
xrb2 vlx vl vss sky130_fd_pr__res_high_po_0p35 l=23
xrr1 vl vr1 vss sky130_fd_pr__res_high_po_0p35 l=23
xrr2 vr1 vr2 vss sky130_fd_pr__res_high_po_0p35 l=23
xrr3 vr2 vr3 vss sky130_fd_pr__res_high_po_0p35 l=23
xrr4 vr3 vr4 vss sky130_fd_pr__res_high_po_0p35 l=23
xrr5 vr4 vss vss sky130_fd_pr__res_high_po_0p35 l=23
* 0.2 pF holds vh, the top of the chain, when pd's fast edges couple charge through the pair gates
xch vh vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* centre tap held at vref
* standard pair, so its tail sits high enough for y to reach vh plus a threshold
xpt0 t0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpo1 o1 vref t0 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo2 y mid t0 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* long mirror, because y sits about 0.8 V above o1 and a few millivolts of offset move the window
xno1 o1 o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xno2 y o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.2 pF on the amplifier's high-impedance output sets the dominant pole of the centre-tap loop
xcy y vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* high detector
* a load unit with its source on oa against a quarter of a unit trips 49 mV to 73 mV below vdd,
* where the output stage has run out of headroom
xpdh1 dh vbp oa vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpdh2 dh vbp oa vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xndh dh vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 4 mV to 10 mV of hysteresis: a fifth more sink until the detector trips, so that a steady overload
* right at the trip level cannot toggle the enable. every node keeps a dc path
xndh2 dh vbn hs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnhs hs dhb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

xi1n dhb dh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p dhb dh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n enhi dhb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* weak pull-up into 0.2 pF, so the switch below closes over about half a microsecond: a fast
* closure lifts pd by 0.1 V in 10 ns, and cf2 carries that step onto s2 and out past vdd
xi2p enhi dhb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcen enhi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* with oa at its rail the low level moves up near vref, so a small excess is caught at once
* instead of drifting through r1, and the release has less to lift
xnsw vlx enhi vl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low window amplifier, pd against vl, 5 uA tail. the mirror's output device is a quarter
* wider than its diode, so gn stays at vss until pd is about 8 mV below vl: pd may sit 70 mV
* below vref in range, which at 1.62 V is only 2 mV above vl
xpt1a t1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpt1b t1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
* 8/0.5: wide for gain at 5 uA, so a few millivolts past vl steer the tail, and short,
* so the pair adds little capacitance on pd
xpn1 dn1 vl t1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpn2 gn pd t1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnn1 dn1 dn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn2 gn dn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* gate load, 16 units (382 kohm): a gain of about 14 from pd to gn, so the follower opens
* about 35 mV below vl, and a gate pole near 40 Mrad/s
xrg1 gn rg1 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg2 rg1 rg2 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg3 rg2 rg3 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg4 rg3 rg4 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg5 rg4 rg5 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg6 rg5 rg6 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg7 rg6 rg7 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg8 rg7 rg8 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg9 rg8 rg9 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg10 rg9 rg10 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg11 rg10 rg11 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg12 rg11 rg12 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg13 rg12 rg13 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg14 rg13 rg14 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg15 rg14 rg15 vss sky130_fd_pr__res_high_po_0p35 l=23
xrg16 rg15 vss vss sky130_fd_pr__res_high_po_0p35 l=23

* gate preset
* while oa is at its rail, 0.6 uA into the gate load holds gn about 0.24 V, so the follower
* needs less of the amplifier's swing. more preset lets the follower conduct at vref with ff
* devices hot at 1.62 V, and the channel then cycles between railed and released
xppre gpre vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpsw gn dhb gpre vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nmos follower, sources the excess photocurrent
* short and low threshold: its gate, about 60 fF, is what the window amplifier must charge on a
* fast edge, so it is no wider than 127 uA at about 0.58 V of vgs needs
xnf vdd gn pd vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* high window amplifier, pd against vh, 10 uA tail so gk reaches conduction in about 20 ns
xpt2a t2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpt2b t2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpt2c t2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpt2d t2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
* 32/0.5: as the low pair, at twice the tail current
xpp1 gk vh t2 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=66.58 ps=66.58
xpp2 dp2 pd t2 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=66.58 ps=66.58
xnp2 dp2 dp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a quarter wider than its diode, so gk is pulled firmly to vss below vh
xnp1 gk dp2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* sink gate rides on pd
* an lvt diode and 95 kohm from gk down to pd make gk follow pd, so the sink has the local
* feedback of a follower, and block any current from pd into gk while gk rests at vss
xrn1 gk rn1 vss sky130_fd_pr__res_high_po_0p35 l=23
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po_0p35 l=23
xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po_0p35 l=23
xrn4 rn3 gd vss sky130_fd_pr__res_high_po_0p35 l=23
xnb gd gd pd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nmos sink, sinks current pushed into pd
* standard threshold so it leaks little at 105 C with gk at vss, degenerated by 1.6 kohm
* so that its loop on pd stays stable at slow_cold
xnk pd gk sk vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrk sk vss vss sky130_fd_pr__res_high_po_0p69 l=2.3
.ends
