* ulutia loop gain, opamp in unity feedback with 2 pF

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
set wr_singlescale
set wr_vecnames
wrdata loop.txt lg_db lg_ph
print pm_deg gbw_mhz a0_db
.endc
.end
