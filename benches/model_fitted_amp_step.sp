* HULDO model bench: the amplifier step of the model_amp_step bench on the loop model, OUT and VOUT held
* The model's FB is its divider's tap, so SENSE steps by the FB step over the divider ratio.
Vsupply VIN 0 {vdd}
Vreference VREF 0 0.9
Vfall SENSE_FALL 0 PWL(0 {sense_rest} 50n {sense_rest} 51n {sense_rest - sense_step})
Vout_fall VOUT_FALL 0 1.2
Vhold_fall HELD_FALL 0 {out_hold}
Nfall VIN 0 VREF VOUT_FALL SENSE_FALL HELD_FALL huldo_loop_fitted
Vrise SENSE_RISE 0 PWL(0 {sense_rest} 50n {sense_rest} 51n {sense_rest + sense_step})
Vout_rise VOUT_RISE 0 1.2
Vhold_rise HELD_RISE 0 {out_hold}
Nrise VIN 0 VREF VOUT_RISE SENSE_RISE HELD_RISE huldo_loop_fitted

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vhold_fall) i(vhold_rise)
tran 0.2n 450n 0 0.5n
let fall = i(vhold_fall)
let rise = i(vhold_rise)
wrdata fitted_amp_step.txt fall rise
.endc
