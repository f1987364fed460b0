* two-stage miller amplifier from controlled sources
* gm1 = 100 uS into 1 Mohm and 0.2 pF, gm2 = 1 mS into 200 kohm and 2 pF, cc = 3 pF
* a0 = 20000, right-half-plane zero at gm2 / (2 pi cc) = 53.05 MHz

.option num_threads=1
vin in 0 dc 0 ac 1
g1 n1 0 in 0 100u
r1 n1 0 1meg
c1 n1 0 0.2p
g2 out 0 n1 0 1m
r2 out 0 200k
c2 out 0 2p
cc n1 out 3p

.control
set filetype=ascii
ac dec 20 1 10g
write miller_two_pole.raw v(out)
.endc
.end
