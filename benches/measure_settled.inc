* Trim code and output error after READY, from the vectors out and bit0..bit4 with half, t_check,
* t_idle_from, t_idle_to, t_full_from and tend set by the start-up measure that includes it
.control
* trim code after READY
meas tran level0 find bit0 at=$&t_check
meas tran level1 find bit1 at=$&t_check
meas tran level2 find bit2 at=$&t_check
meas tran level3 find bit3 at=$&t_check
meas tran level4 find bit4 at=$&t_check
let code = 16*(level4 gt half) + 8*(level3 gt half) + 4*(level2 gt half) + 2*(level1 gt half) + (level0 gt half)
print code

* output error at no load and at 10 mA, each averaged over 2 us
meas tran vout_idle avg out from=$&t_idle_from to=$&t_idle_to
meas tran vout_full avg out from=$&t_full_from to=$&tend
let error_mv = max(abs(vout_idle - 1.2), abs(vout_full - 1.2)) * 1000
print error_mv
.endc
