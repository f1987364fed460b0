* ulutia_clamp
.subckt ulutia_clamp vdd vss vbp vref oa pd

* nmos bias, one pmos mirror unit into an lvt diode, 5 uA standing
xpbiasa vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpbiasb vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xnbias vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* high detector, a load unit with its source on oa against a sixteenth or an eighth of a unit,
* so it trips about 0.1 V below vdd at slow_hot, above the load's headroom at 105% of full scale
* it carries one unit with oa at vdd and falls off exponentially below, as the load leaves saturation
xphrepa dh vbp oa vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xphrepb dh vbp oa vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xnhsink1 dh vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhsink2 dh vbn hh vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hysteresis, the second sixteenth is dropped once the clamp is enabled
xnhhyst hh dhb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low detector, an nmos unit with its source on oa against pmos eighths
xnlrep dl vbn oa vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xplsrc1 dl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplsrc2 dl vbp hl vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplhyst hl enlo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector inverters, minimum standard vt
xi1n dhb dh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p dhb dh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n enhi dhb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p enhi dhb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n enhib enhi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p enhib enhi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4n enlo dl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4p enlo dl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5n enlob enlo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi5p enlob enlo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos follower, sources the excess photocurrent, 127 uA near vref - 0.16 V at tt
xnf1 vdd gn pd vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnf2 vdd gn pd vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnf3 vdd gn pd vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnf4 vdd gn pd vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58

* its gate: a 4/0.5 replica at 5 uA (125 uA in the follower) held 0.15 V below vref
* by an ota, with 5 uA across 30 kohm (five 6 kohm units) for the offset. a shorter chain
* leaves pd at vref for a small overload at fast_hot, and the clamp then cycles
xphsw ht enhib hu vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xphoffa hw vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xphoffb hw vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xrh1 hw hr1 vss sky130_fd_pr__res_high_po_0p69 l=11.5
xrh2 hr1 hr2 vss sky130_fd_pr__res_high_po_0p69 l=11.5
xrh3 hr2 hr3 vss sky130_fd_pr__res_high_po_0p69 l=11.5
xrh4 hr3 hr4 vss sky130_fd_pr__res_high_po_0p69 l=11.5
xrh5 hr4 hx vss sky130_fd_pr__res_high_po_0p69 l=11.5
xnhrep vdd gn hx vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnhx1 hx vbn hxs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnhx2 hx vbn hxs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* high ota, 20 uA tail so gn rises in about 50 ns, lvt pair with its bulk on vdd so gn reaches 1.05 V.
* the pair is 10/1 so its offset stays a few millivolts against the 0.15 V set by the chain
xpht1a hu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpht1b hu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpht2a hu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpht2b hu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpht3a hu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpht3b hu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpht4a hu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpht4b hu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpha hd vref ht vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xphb gn hw ht vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnhma hd hd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhmb gn hd vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate held at vss while disabled, the replica's sink cut and the tail switched off
* and tied down, so that no node of the ota floats. the pull-off only holds gn against leakage,
* so it is a narrow long device that loads gn and enhib little
xnhoff gn enhib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnhxsw hxs enhi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnhtdn ht enhib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pmos follower, sinks current pushed into pd, 127 uA near vref + 0.2 V at tt
* lvt in its own well on pd: with the well on vdd the body effect needs a gate below vss
xpf1 vss gp pd pd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpf2 vss gp pd pd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpf3 vss gp pd pd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpf4 vss gp pd pd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpf5 vss gp pd pd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpf6 vss gp pd pd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpf7 vss gp pd pd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpf8 vss gp pd pd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpf9 vss gp pd pd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpf10 vss gp pd pd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpf11 vss gp pd pd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xpf12 vss gp pd pd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58

* its gate: one finger as replica at 5 uA (60 uA in the follower) held 0.18 V above vref,
* 10 uA across 18 kohm (three 6 kohm units)
xplysw ly enlob lys vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xply1a lys vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xply1b lys vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xply2a lys vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xply2b lys vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xply3a lys vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xply3b lys vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xplrep vss gp ly ly sky130_fd_pr__pfet_01v8_lvt w=50 l=0.35 ad=14.5 as=14.5 pd=100.58 ps=100.58
xrl1 ly lr1 vss sky130_fd_pr__res_high_po_0p69 l=11.5
xrl2 lr1 lr2 vss sky130_fd_pr__res_high_po_0p69 l=11.5
xrl3 lr2 lz vss sky130_fd_pr__res_high_po_0p69 l=11.5
xnlz lz vbn lzs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xnlzsw lzs enlo vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low ota, 20 uA tail so gp falls from vdd in about 0.15 us
xplsw lt enlob lu vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplt1a lu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xplt1b lu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xplt2a lu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xplt2b lu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xplt3a lu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xplt3b lu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xplt4a lu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xplt4b lu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=4.64 pd=16.29 ps=32.58
xpla ld vref lt vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xplb gp lz lt vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnlma ld ld vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnlmb gp ld vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* gate held at vdd while disabled by a narrow long pull-off, as on the high side. the replica's
* source is lifted to vdd with its sink cut, so the pair's gate on lz turns off, since with lz
* low the pair would pass the pull-up on gp to the tail. the tail is switched off and tied down
xploff gp enlo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplyup ly enlo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnltdn lt enlob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
