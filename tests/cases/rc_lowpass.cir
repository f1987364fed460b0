* rc low-pass for the measurement tests
* r = 1k, c = 1n, tau = 1 us, fc = 1/(2 pi tau) = 159.155 khz
* input pulse 0 -> 1 V at 1 us (1 ns edges), back to 0 at 6.001 us

.option num_threads=1
v1 in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 5u 20u)
r1 in out 1k
c1 out 0 1n
.control
set filetype=ascii
set appendwrite
ac dec 20 1k 100meg
meas ac f3db when vdb(out) = -3.0103 fall = 1
write rc_lowpass.raw v(out) v(in)
tran 0.1u 12u 0 0.1u
meas tran t50r when v(out) = 0.5 rise = 1
meas tran t50f when v(out) = 0.5 fall = 1
meas tran tdiff trig v(in) val = 0.5 rise = 1 targ v(out) val = 0.5 rise = 1
meas tran vmax max v(out)
write rc_lowpass.raw v(out) v(in)
let tau_us = 1e6 * 1k * 1n
let fc_khz = 1e-3 / (2 * pi * 1k * 1n)
print tau_us fc_khz
.endc
.end
