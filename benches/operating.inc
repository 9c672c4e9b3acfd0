* The regulator in operation, with the logic's outputs held at their state after READY
.include ../spice/huldo.spice

Vsupply VIN 0 {vdd} AC {ac_supply}

* reference and bias through their source impedances; the reference resistor is noiseless
* because the reference's noise is excluded from the output noise
Vref_source ref_source 0 0.9 AC {ac_reference}
Rref ref_source VREF 1k noisy=0
Ibias VIN_BIAS IBIAS 5u
Vbias_rail VIN_BIAS 0 {vdd}
Rbias_source IBIAS 0 10meg
Cbias_source IBIAS 0 1p
Vclock clock_source 0 0
Rclock clock_source CLK 50
Venable enable_source 0 {vdd}
Renable enable_source EN 50

* logic outputs after READY: hold and short released, boost enabled, comparator idle
Vhold HOLD_D 0 0
Vshort SHORT_D 0 0
Vstrobe CMPEN_D 0 0
Vboost BOOST_D 0 {vdd*boost}
Vready READY_D 0 {vdd}
Vtrim0 T0_D 0 {vdd*bit0}
Vtrim1 T1_D 0 {vdd*bit1}
Vtrim2 T2_D 0 {vdd*bit2}
Vtrim3 T3_D 0 {vdd*bit3}
Vtrim4 T4_D 0 {vdd*bit4}

Xdut VIN 0 VOUT VREF IBIAS CLK EN READY FB_TAP FB_RUN SENSE DIV_TOP
+ CLK_D EN_D CMP_D HOLD_D SHORT_D CMPEN_D BOOST_D READY_D T0_D T1_D T2_D T3_D T4_D huldo_analog

* next stages of the logic's inputs and of READY, and the 100 pF rail
Xclock_load CLK_D 0 0 VIN VIN clock_next sky130_fd_sc_hd__buf_1
Xenable_load EN_D 0 0 VIN VIN enable_next sky130_fd_sc_hd__buf_1
Xdecision_load CMP_D 0 0 VIN VIN decision_next sky130_fd_sc_hd__buf_1
Xready_load READY 0 0 VIN VIN ready_next sky130_fd_sc_hd__buf_1
Crail VOUT 0 100p

* The load is a resistor that draws {iload} at 1.2 V. A current source would admit a second,
* dead operating point with the pass device off and VOUT pulled below ground.
Rload VOUT 0 {iload > 0 ? 1.2 / iload : 1t}
