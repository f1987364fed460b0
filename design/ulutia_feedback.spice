* ulutia_feedback draft
.subckt ulutia_feedback vdd vss inn oa out range_lo
xr1 inn r1a vss sky130_fd_pr__res_high_po w=1.41 l=240
xr2 r1a r1b vss sky130_fd_pr__res_high_po w=1.41 l=240
xr3 r1b r1c vss sky130_fd_pr__res_high_po w=1.41 l=240
xr4 r1c r1d vss sky130_fd_pr__res_high_po w=1.41 l=240
xr5 r1d r1e vss sky130_fd_pr__res_high_po w=1.41 l=240
xr6 r1e r1f vss sky130_fd_pr__res_high_po w=1.41 l=240
xr7 r1f r1g vss sky130_fd_pr__res_high_po w=1.41 l=240
xr8 r1g r1h vss sky130_fd_pr__res_high_po w=1.41 l=240
xr9 r1h r1i vss sky130_fd_pr__res_high_po w=1.41 l=240
xr10 r1i r1j vss sky130_fd_pr__res_high_po w=1.41 l=240
xr11 r1j r1k vss sky130_fd_pr__res_high_po w=1.41 l=240
xr12 r1k r1l vss sky130_fd_pr__res_high_po w=1.41 l=240
xr13 r1l r1m vss sky130_fd_pr__res_high_po w=1.41 l=240
xr14 r1m r1n vss sky130_fd_pr__res_high_po w=1.41 l=240
xr15 r1n r1o vss sky130_fd_pr__res_high_po w=1.41 l=240
xr16 r1o r1p vss sky130_fd_pr__res_high_po w=1.41 l=240
xr17 r1p r1q vss sky130_fd_pr__res_high_po w=1.41 l=240
xr18 r1q oa vss sky130_fd_pr__res_high_po w=1.41 l=240
xr19 s2 r2a vss sky130_fd_pr__res_high_po w=1.41 l=240
xr20 r2a inn vss sky130_fd_pr__res_high_po w=1.41 l=240
xcf1 inn oa sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcf2 inn s2 sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xinvp rhi range_lo vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn rhi range_lo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xf2n oa range_lo s2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xf2p oa rhi s2 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xs1n oa rhi out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1p oa range_lo out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2n s2 range_lo out vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2p s2 rhi out vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
