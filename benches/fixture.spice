* ulutia bench fixture

* supply through 5 ohm and 2 nH
vsup vsrc 0 {vdd}
rsup vsrc vsup_l 5
lsup vsup_l vdd 2n
vgnd vss 0 0

* bias reference, 5 uA with 100 Mohm
xbias ibias vss bench_bias

* the sink falls to zero at 0 V, so it never pulls ibias below ground while the rail is low.
* it is behavioural rather than a kit mirror because the model decks include this fixture
* without the kit's devices
.subckt bench_bias ibias vss
bsink ibias vss i = 5u * tanh(v(ibias, vss) / 50m)
rref ibias vss 100meg
.ends

* photodiode, cathode on pd: 20 pF, 1 Gohm shunt, a junction that clamps in forward bias
.subckt bench_photodiode pd vss
cj pd vss 20p
rsh pd vss 1g
dj vss pd bench_junction
.ends
.model bench_junction d (is=1e-14 n=1.05)

* sampling capacitor behind 200 ohm
.subckt bench_sampler out vss
rs out hold 200
cs hold vss 2p
.ends
