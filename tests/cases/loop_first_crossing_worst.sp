loop measures: delay and a damped resonance, the first crossing of -180 degrees the worst
* L = 100 exp(-s 100n) / ((1 + s/w1) (1 + s/(Q w2) + (s/w2)^2)) with f1 = 10 kHz, f2 = 10 MHz and Q = 1
Vdrive drive 0 0 AC 1
Rdrive drive 0 1
.control
set vout_dc = 1.2
ac dec 200 10 1g
let w = 2 * pi * real(frequency)
let s = j(w)
let delay = cos(w * 100n) - j(sin(w * 100n))
let gain = 100 * delay / ((1 + s / (2 * pi * 10k)) * (1 + s / (1 * 2 * pi * 10meg) + s * s / (2 * pi * 10meg) ^ 2))
.endc
.include ../../benches/measure_loop.inc
.end
