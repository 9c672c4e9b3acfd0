* HULDO model bench: loop gain of the loop model at the fit's load, broken at the divider input
* The inductor closes the loop at DC, and the injection drives the amplifier's side alone, as the
* loop bench does between FB_TAP and FB_RUN. The model's divider is ideal, so V(VOUT) over V(SENSE)
* is the ratio of those two taps.
Vsupply VIN 0 {vdd}
Vreference VREF 0 0.9
Nloop VIN 0 VREF VOUT SENSE huldo_loop_fitted
Crail VOUT 0 100p
Rload VOUT 0 {iload > 0 ? 1.2 / iload : 1t}
Lbreak VOUT SENSE 1g
Cinject SENSE inject 1
Vinject inject 0 0 AC 1

.control
set num_threads=1
op
let vout_op = v(VOUT)
set vout_dc = "$&vout_op"
ac dec 40 1 100meg
let gain = -v(VOUT) / v(SENSE)
.endc
.include measure_loop.inc
