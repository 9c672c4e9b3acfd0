* HULDO model bench: output noise of the loop model at 10 mA, 100 Hz to 100 kHz, reference excluded
Vsupply VIN 0 {vdd}
Vreference VREF 0 0.9 AC 1
Nloop VIN 0 VREF VOUT VOUT huldo_loop_fitted
Crail VOUT 0 100p
Rload VOUT 0 120

.control
set num_threads=1
op
let vout_op = v(VOUT)
set vout_dc = "$&vout_op"
noise v(VOUT) Vreference dec 50 100 100k
.endc
.include measure_noise.inc
