* HULDO model bench: one readout frame of line pulses between 0 and 10 mA on the loop model
* The fit sets line, width, lead and lines; each pulse's 0.3 us rise starts a line.
.csparam tend={lead + lines * line}
Vsupply VIN 0 {vdd}
Vreference VREF 0 0.9
Nloop VIN 0 VREF VOUT huldo_loop_fitted
Crail VOUT 0 100p
Iload VOUT 0 PULSE(0 10m {lead} 0.3u 0.3u {width - 0.3u} {line})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save VOUT
tran 2n $&tend 0 5n
let out = v(VOUT)
wrdata model_frame.txt out
.endc
