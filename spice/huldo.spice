* HULDO regulator, assembled by hand from the leaf cells

* Analog part with the kit cells at every crossing to the logic. FB_TAP and FB_RUN are one net in the
* regulator, and so are VOUT (the pass device's drain), DIV_TOP (the divider's top) and SENSE (the reducers' input);
* they are separate ports only so that benches can break the loops.
.subckt huldo_analog VIN VSS VOUT VREF IBIAS CLK EN READY FB_TAP FB_RUN SENSE DIV_TOP
+ CLK_D EN_D CMP_D HOLD_D SHORT_D CMPEN_D BOOST_D READY_D T0_D T1_D T2_D T3_D T4_D

* bias and core
Xbias VIN VSS IBIAS NB PB bias
Xcore VIN VSS VREF FB OUT DIODE SENSE NB PB BOOST_EN T0 T1 T2 T3 T4 huldo_core
* estimated wires between the drawn blocks; each drawn block's own wiring comes from its extraction
Cw_out OUT VSS 10f $ OUT from the core to the tgate and the comparator
Cw_diode DIODE VSS 10f $ DIODE from the core to the comparator

* feedback path
Xdivider DIV_TOP FB_TAP VSS divider
Xrun VIN VSS FB_RUN FB SHORT_N fbswitch
Xshort VIN VSS VREF FB SHORT fbswitch

* gate drive and output
Xisolate VIN VSS OUT GATE RUN HOLD tgate
Xpullup VIN GATE RUN pullup
Xpass VIN GATE VOUT VSS pass

* calibration comparator
Xcompare VIN VSS OUT DIODE CMPCLK Q comparator

* inputs to the logic
Xclock CLK VSS VSS VIN VIN CLKB sky130_fd_sc_hd__buf_2
Xclockd CLKB VSS VSS VIN VIN CLK_D sky130_fd_sc_hd__buf_1
Xenable EN VSS VSS VIN VIN EN_D sky130_fd_sc_hd__buf_1
Xdecision Q VSS VSS VIN VIN CMP_D sky130_fd_sc_hd__buf_1

* outputs of the logic
Xhold HOLD_D VSS VSS VIN VIN HOLD sky130_fd_sc_hd__buf_2
Xrelease HOLD_D VSS VSS VIN VIN RUN sky130_fd_sc_hd__inv_2
Xshorton SHORT_D VSS VSS VIN VIN SHORT sky130_fd_sc_hd__buf_1
Xshortoff SHORT_D VSS VSS VIN VIN SHORT_N sky130_fd_sc_hd__inv_1
Xstrobe CLKB CMPEN_D VSS VSS VIN VIN CMPCLK sky130_fd_sc_hd__and2_1
Xboost BOOST_D VSS VSS VIN VIN BOOST_EN sky130_fd_sc_hd__buf_1
Xready READY_D VSS VSS VIN VIN READY sky130_fd_sc_hd__buf_2
Xtrim0 T0_D VSS VSS VIN VIN T0 sky130_fd_sc_hd__buf_1
Xtrim1 T1_D VSS VSS VIN VIN T1 sky130_fd_sc_hd__buf_1
Xtrim2 T2_D VSS VSS VIN VIN T2 sky130_fd_sc_hd__buf_1
Xtrim3 T3_D VSS VSS VIN VIN T3 sky130_fd_sc_hd__buf_1
Xtrim4 T4_D VSS VSS VIN VIN T4 sky130_fd_sc_hd__buf_1
.ends huldo_analog

* The regulator with its calibration logic
.subckt huldo VIN VSS VOUT VREF IBIAS CLK EN READY
Xanalog VIN VSS VOUT VREF IBIAS CLK EN READY FB_TAP FB_TAP VOUT VOUT
+ CLK_D EN_D CMP_D HOLD_D SHORT_D CMPEN_D BOOST_D READY_D T0_D T1_D T2_D T3_D T4_D huldo_analog
Xlogic VIN VSS CLK_D EN_D CMP_D HOLD_D SHORT_D CMPEN_D BOOST_D READY_D T0_D T1_D T2_D T3_D T4_D huldo_logic
.ends huldo

.include logic.spice
