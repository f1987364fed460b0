* ulutia loop gain and operating point for the sizing comparison, schematic only

.option num_threads=1
.include $ROOT/design/ulutia_amp.spice
.include $ROOT/benches/fixture.spice

xref vdd vss vref ulutia_reference
xamp vdd vss ibias vref inn oa vbp ulutia_amp
cl oa vss 2p

* loop broken at the inverting input, Tian's two injections
vinj inn oa dc 0 ac 1
iinj vss inn dc 0 ac 0

.control
op

* op-point values for model/sizing.py, written to sizing_op.txt in the run folder
* gm and gds in S, capacitances in F. cgg, cdd and the other terminal capacitances
* leave out the overlap (cgso, cgdo, cgbo) and junction (capbd) terms, so those are added
let gm1a = 0
let gm1b = 0
let gmbs1 = 0
let gm2 = 0
let gm3 = 0
let gds1 = 0
let gds2 = 0
let cgd2 = 0
let id_pair = 0
let id_tail = 0
let id_stage2 = 0
let id_load = 0
let cc = @c.xamp.xout.xcc1.c1[capacitance] + @c.xamp.xout.xcc2.c1[capacitance]
let c1 = @c.xamp.cw3[capacitance]
let cload = @cl[capacitance]
let cmirror = 0

* input pair
foreach dev xpa1 xpa2 xpa3 xpa4
  let id_pair = id_pair + abs(@m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id])
  let gm1a = gm1a + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gmbs1 = gmbs1 + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[gmbs]
end
foreach dev xpb1 xpb2 xpb3 xpb4
  let id_pair = id_pair + abs(@m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[id])
  let gm1b = gm1b + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[gm]
  let gmbs1 = gmbs1 + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[gmbs]
  let gds1 = gds1 + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[gds]
  let c1 = c1 + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[cgdo]
end

* tail, only to check that the pair's lists are whole
foreach dev xpt1a xpt1b xpt2a xpt2b
  let id_tail = id_tail + abs(@m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8[id])
end

* the inn gates load oa through vinj. The tail follows inn by gm1a / (gm1a + gm1b + gmbs),
* which takes that share of the gate-source capacitance off the load
let tail_follow = gm1a / (gm1a + gm1b + gmbs1)
foreach dev xpa1 xpa2 xpa3 xpa4
  let cload = cload + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[cgdo] + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[cgbo] + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[cgso] - tail_follow * (@m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[cgso] - @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[cgs])
  let cmirror = cmirror + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[capbd] + @m.xamp.xin.{$dev}.msky130_fd_pr__pfet_01v8_lvt[cgdo]
end

* mirror, diode side
foreach dev xna1 xna2
  let gm3 = gm3 + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[gm]
  let cmirror = cmirror + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgd] + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cdg] + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgbo]
end

* mirror, output side
foreach dev xnb1 xnb2
  let gds1 = gds1 + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[gds]
  let c1 = c1 + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgdo]
  let cmirror = cmirror + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xamp.xin.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgbo]
end

* second stage: its gate-drain capacitance is kept apart from c1 and cload, and joins cc
foreach dev xn1 xn2
  let id_stage2 = id_stage2 + abs(@m.xamp.xout.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id])
  let gm2 = gm2 + @m.xamp.xout.{$dev}.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gds2 = gds2 + @m.xamp.xout.{$dev}.msky130_fd_pr__nfet_01v8_lvt[gds]
  let cgd2 = cgd2 + @m.xamp.xout.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgdo] - @m.xamp.xout.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgd]
  let c1 = c1 + @m.xamp.xout.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xamp.xout.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgso] + @m.xamp.xout.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgbo] + @m.xamp.xout.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgd]
  let cload = cload + @m.xamp.xout.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cdd] + @m.xamp.xout.{$dev}.msky130_fd_pr__nfet_01v8_lvt[capbd] + @m.xamp.xout.{$dev}.msky130_fd_pr__nfet_01v8_lvt[cgd]
end

* second-stage load
* the lists name devices one by one: sizing.py refuses the file when a stage's currents
* disagree, which is how a device left off a list shows
foreach dev xp1a xp1b xp2a xp2b xp3a xp3b xp4a xp4b xp5a xp5b xp6a xp6b xp7a xp7b xp8a xp8b xp9a xp9b xp10a xp10b
  let id_load = id_load + abs(@m.xamp.xout.{$dev}.msky130_fd_pr__pfet_01v8[id])
  let gds2 = gds2 + @m.xamp.xout.{$dev}.msky130_fd_pr__pfet_01v8[gds]
  let cload = cload + @m.xamp.xout.{$dev}.msky130_fd_pr__pfet_01v8[cdd] + @m.xamp.xout.{$dev}.msky130_fd_pr__pfet_01v8[capbd] + @m.xamp.xout.{$dev}.msky130_fd_pr__pfet_01v8[cgdo]
end

print gm1a gm1b gm2 gm3 gds1 gds2 c1 cload cmirror cc cgd2 id_pair id_tail id_stage2 id_load > sizing_op.txt

ac dec 40 10 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10 1g
let tian_vx = ac1.v(inn)
let tian_vy = ac1.v(oa)
let tian_i = i(vinj)
source $ROOT/benches/tian.inc
let lg = tian_loop
let lg_db = db(lg)
let lg_ph = 180 / pi * cph(lg)
meas ac f_unity when lg_db = 0 fall = 1
meas ac ph_unity find lg_ph when lg_db = 0 fall = 1
let pm_deg = 180 + ph_unity
let gbw_mhz = f_unity / 1e6
let a0_db = lg_db[0]
print pm_deg gbw_mhz a0_db
.endc
.end
