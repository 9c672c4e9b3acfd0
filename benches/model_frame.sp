* HULDO model bench: one readout frame on the loop model, after the model's own load line
* The fit adds the frame's load source, Iload, and sets tend.
.csparam tend={tend}
Vsupply VIN 0 {vdd}
Vreference VREF 0 0.9
Nloop VIN 0 VREF VOUT huldo_loop_fitted
Crail VOUT 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save VOUT

* static VOUT against load, the level each phase settles to
dc Iload 0 10m 0.25m
let out = v(VOUT)
wrdata model_frame_static.txt out

tran 2n $&tend 0 5n
let out = v(VOUT)
wrdata model_frame.txt out
.endc
