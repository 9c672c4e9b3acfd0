HULDO calibration logic in d_cosim
.include ../spice/logic.spice

Vsupply VIN 0 {vdd}

* clock, enable and comparator stand-in
Vclock clock_source 0 PULSE(0 {vdd} 250n 2n 2n 248n 500n)
Rclock clock_source clock_in 50
Venable enable_source 0 PWL(0 0 1u 0 1.002u {vdd})
Renable enable_source enable_in 1k
* decisions 1 0 1 1 0 follow the comparator pulses at 5.75, 7.75, 9.75, 11.75 and 13.75 us
Vcompare compare_source 0 PWL(0 0 5.77u 0 5.772u {vdd} 7.77u {vdd} 7.772u 0 9.77u 0 9.772u {vdd}
+ 13.77u {vdd} 13.772u 0)
Rcompare compare_source compare_in 1k

Xclock clock_in 0 0 VIN VIN CLK_D sky130_fd_sc_hd__buf_2
Xenable enable_in 0 0 VIN VIN EN_D sky130_fd_sc_hd__buf_2
Xcompare compare_in 0 0 VIN VIN CMP_D sky130_fd_sc_hd__buf_2

Xlogic VIN 0 CLK_D EN_D CMP_D HOLD_D SHORT_D CMPEN_D BOOST_D READY_D T0_D T1_D T2_D T3_D T4_D huldo_logic

* next stages
Xhold HOLD_D 0 0 VIN VIN hold_load sky130_fd_sc_hd__buf_2
Xshort SHORT_D 0 0 VIN VIN short_load sky130_fd_sc_hd__buf_2
Xboost BOOST_D 0 0 VIN VIN boost_load sky130_fd_sc_hd__buf_2
Xready READY_D 0 0 VIN VIN ready_load sky130_fd_sc_hd__buf_2
Xtrim0 T0_D 0 0 VIN VIN trim0_load sky130_fd_sc_hd__buf_2
Xtrim1 T1_D 0 0 VIN VIN trim1_load sky130_fd_sc_hd__buf_2
Xtrim2 T2_D 0 0 VIN VIN trim2_load sky130_fd_sc_hd__buf_2
Xtrim3 T3_D 0 0 VIN VIN trim3_load sky130_fd_sc_hd__buf_2
Xtrim4 T4_D 0 0 VIN VIN trim4_load sky130_fd_sc_hd__buf_2
Xgate CLK_D CMPEN_D 0 0 VIN VIN comparator_clock sky130_fd_sc_hd__and2_1
Xstrobe comparator_clock 0 0 VIN VIN strobe_load sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(VIN) v(enable_in) v(HOLD_D) v(SHORT_D) v(CMPEN_D) v(BOOST_D) v(READY_D)
+ v(T0_D) v(T1_D) v(T2_D) v(T3_D) v(T4_D) v(comparator_clock)
tran 1n 20u 0 5n
meas tran supply find v(VIN) at=19.5u
let half = supply / 2

* reset levels, with an unknown output at mid-supply counted as wrong
let window = time gt 5n and time lt 1u
let reset_errors = vecmax(window and (v(HOLD_D) lt 0.9 * supply))
let reset_errors = reset_errors + vecmax(window and (v(SHORT_D) + v(CMPEN_D) + v(BOOST_D) + v(READY_D) gt 0.1 * supply))
let reset_errors = reset_errors + vecmax(window and (v(T0_D) + v(T1_D) + v(T2_D) + v(T3_D) + v(T4_D) gt 0.1 * supply))

* start-up
meas tran t_enable when v(enable_in)=$&half rise=1
meas tran t_ready when v(READY_D)=$&half rise=1
meas tran strobe_area integ v(comparator_clock) from=1u to=20u
let t_ready_us = (t_ready - t_enable) * 1e6
* Each clean strobe is one 250 ns high phase of CLK, so its area counts the pulses.
let pulses = strobe_area / (supply * 250n)

* code after READY
meas tran bit0 find v(T0_D) at=19.5u
meas tran bit1 find v(T1_D) at=19.5u
meas tran bit2 find v(T2_D) at=19.5u
meas tran bit3 find v(T3_D) at=19.5u
meas tran bit4 find v(T4_D) at=19.5u
let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let errors = (bit4 lt half) + (bit3 gt half) + (bit2 lt half) + (bit1 lt half) + (bit0 gt half)

print code
print errors
print t_ready_us
print pulses
print reset_errors
.endc
.end
