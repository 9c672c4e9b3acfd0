* Overshoot reducer: sinks extra tail current while VOUT rises
* NB is the gate of the bias block's nfet_01v8_lvt W=8 L=2 diode at 5 uA, so a W=4 L=8 device sinks about 0.7 uA.
.subckt spike_over VIN VSS VOUT TAIL BOOST_EN NB

* slope input
XC1 VOUT COUPLE sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ about 0.08 pF; with 0.2 pF three of 20 mismatch samples, and with 0.3 pF the typical circuit at ss, -40 C, ring after a load edge
XR1 COUPLE INPUT VSS sky130_fd_pr__res_high_po_5p73 L=2 $ about 180 Ohm, wide and short so that it adds under 2 ns to the input

* flipped voltage follower holding INPUT
XM1 GATE NB INPUT VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.75 nf=4 $ common gate on NB at 18 times the bias diode's current density, so INPUT sits 0.09 to 0.12 V above VSS
XM2 INPUT GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.75 L=0.18 $ 1.5 uA at rest plus the slope current, small so that GATE stays light and fast
XM3 UPPER GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.18 $ copies M2 (0.8 times) into the PMOS mirror
XM4 GATE SOURCE VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=4 nf=2 $ follower's load, twice M5, 1.5 uA
XM5 SOURCE SOURCE VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=4 $ bias diode for M4
XM6 SOURCE NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 $ 0.75 uA
XC2 SOURCE VIN sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, holds M4's gate still

* turn-around mirror
XM11 UPPER UPPER VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.6 $ small diode, light node
XM12 DIODE UPPER VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.6 nf=2 $ times 2 into DIODE, 2.3 uA at rest

* rest cancellation
XM7 DIODE HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=27 L=0.35 nf=6 $ slow diode for the rest current of M12, lvt and wide so M9 keeps 0.15 uA of it (0.5 uA at ff_hot)
XR2 SWITCHED HOLD VSS sky130_fd_pr__res_high_po_0p35 L=500 $ about 500 kOhm; any lower loads DIODE during a boost, any longer loads it with its own capacitance
XC3 HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=24 L=24 $ 1.15 pF, with R2 and M7's gate a 0.6 us hold, long against the edge and short against start-up

* hold freeze while M2 is cut off
XM13 SENSE UPPER VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.6 $ twice M11, so that mismatch in M2 and M3 cannot leave SENSE low at rest; held in triode by M14, it costs only 0.1 uA
XM14 SENSE NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=8 $ 0.1 uA, so SENSE falls once M3 drops to about a twentieth of its rest current
XM15 DIODE SENSE SWITCHED VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 $ opens R2 while VOUT falls faster than M2's rest current can follow, which would otherwise drag HOLD down and give a late boost

* output
XM8 DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ fast diode, std so that it stays off at rest beside M7; drains DIODE after the edge
XM9 DRAIN DIODE VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 $ 3.6 times M8; with 40 to 64 times the boost retriggers on the ringing it causes
XM10 TAIL BOOST_EN DRAIN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 $ enable switch, 70 mV at 700 uA; off, it leaves TAIL untouched whatever VOUT does
.ends
