* HULDO calibration logic in d_cosim

.subckt huldo_logic VIN VSS CLK_D EN_D CMP_D HOLD_D SHORT_D CMPEN_D BOOST_D READY_D T0_D T1_D T2_D T3_D T4_D

* inputs from kit cells on VIN
Asense [%vd(CMP_D VSS) %vd(EN_D VSS) %vd(CLK_D VSS)] [cmp en clk] huldo_sense

* vector bits map MSB first onto the node lists
Acal [cmp en clk] [ready boost cmpen short release t4 t3 t2 t1 t0] huldo_cal_model

* outputs to kit cells on VIN. d_cosim holds every output low at the DC point, which is the reset
* value of all but HOLD, so HOLD crosses inverted and its bridge turns it back.
Adrive [ready boost cmpen short t4 t3 t2 t1 t0]
+ [%vd(READY_D VSS) %vd(BOOST_D VSS) %vd(CMPEN_D VSS) %vd(SHORT_D VSS)
+ %vd(T4_D VSS) %vd(T3_D VSS) %vd(T2_D VSS) %vd(T1_D VSS) %vd(T0_D VSS)] huldo_drive
Ahold [release] [%vd(HOLD_D VSS)] huldo_drive_inverted

* Equal thresholds, so that a slow input edge never reaches the logic as unknown.
.model huldo_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model huldo_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
.model huldo_drive_inverted dac_bridge out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=1n t_fall=1n

.ends huldo_logic

.model huldo_cal_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/huldo_cal_cosim.vvp"]
