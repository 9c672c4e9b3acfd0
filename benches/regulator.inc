* The regulator in operation as one subcircuit, so that a deck can run several copies from a supply of its own
.include ../spice/huldo.spice

* The logic's outputs and EN follow SUPPLY, as they would from logic on the same rail.
* BOOST_D is the logic's boost enable, driven by the deck.
.subckt regulator SUPPLY VOUT BOOST_D params: iload=0

* reference and bias through their source impedances
Vref_source ref_source 0 0.9
Rref ref_source VREF 1k
Ibias SUPPLY IBIAS 5u
Rbias_source IBIAS 0 10meg
Cbias_source IBIAS 0 1p
Vclock clock_source 0 0
Rclock clock_source CLK 50
Renable SUPPLY EN 50

* logic outputs after READY with trim code 16: hold, short and strobe low
Xdut SUPPLY 0 VOUT VREF IBIAS CLK EN READY FB_TAP FB_RUN SENSE VOUT
+ CLK_D EN_D CMP_D 0 0 0 BOOST_D SUPPLY 0 0 0 0 SUPPLY huldo_analog
Rloop FB_TAP FB_RUN 0.001
Rsense VOUT SENSE 0.001

* next stages of the logic's inputs and of READY, and the 100 pF rail
Xclock_load CLK_D 0 0 SUPPLY SUPPLY clock_next sky130_fd_sc_hd__buf_1
Xenable_load EN_D 0 0 SUPPLY SUPPLY enable_next sky130_fd_sc_hd__buf_1
Xdecision_load CMP_D 0 0 SUPPLY SUPPLY decision_next sky130_fd_sc_hd__buf_1
Xready_load READY 0 0 SUPPLY SUPPLY ready_next sky130_fd_sc_hd__buf_1
Crail VOUT 0 100p

* load resistor drawing {iload} at 1.2 V, as in the operating point of the other benches
Rload VOUT 0 {iload > 0 ? 1.2 / iload : 1t}
.ends regulator
