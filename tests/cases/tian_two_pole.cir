* two-pole loop for tian's return ratio
* g1 into r1 c1, g2 into r2 c2, fed back through rf and rin to the input, which carries rinn.
* the injection sits between the input and the divider, so both sides load it

.option num_threads=1
g1 0 x inn 0 1m
r1 x 0 100k
c1 x 0 10p
g2 oa 0 x 0 1m
r2 oa 0 10k
c2 oa 0 0.2p
rf oa fb 10k
rin fb 0 10k
rinn inn 0 50k
vinj inn fb dc 0 ac 1
iinj 0 inn dc 0 ac 0

.control
set filetype=ascii
op
ac dec 200 1k 10g
alter vinj ac = 0
alter iinj ac = 1
ac dec 200 1k 10g
let tian_vx = ac1.v(inn)
let tian_vy = ac1.v(fb)
let tian_i = i(vinj)
source $ROOT/benches/tian.inc
let loop_re = real(tian_loop)
let loop_im = imag(tian_loop)
wrdata tian_two_pole.txt loop_re loop_im
.endc
.end
