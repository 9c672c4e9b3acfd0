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
let rail = v(VIN)
let enable = v(enable_in)
let hold = v(HOLD_D)
let short = v(SHORT_D)
let compare_enable = v(CMPEN_D)
let boost = v(BOOST_D)
let ready = v(READY_D)
let bit0 = v(T0_D)
let bit1 = v(T1_D)
let bit2 = v(T2_D)
let bit3 = v(T3_D)
let bit4 = v(T4_D)
let strobe = v(comparator_clock)
.endc
.include measure_cosim.inc
.end
