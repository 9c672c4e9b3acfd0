* Overshoot reducer: pushes current into OUT through a PMOS mirror of its own while VOUT rises
* NB is the gate of the bias block's nfet_01v8_lvt W=8 L=2 diode at 5 uA, so a W=4 L=4 unit sinks about 1.4 uA.
.subckt spike_over VIN VSS VOUT OUT BOOST_EN NB

* slope input
XC1A VOUT COUPLE sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ a quarter of about 4 pF, so that 1 V/us gives 4 uA of displacement current; four quarters, since the kit's MIM cell stops at 30 um a side
XC1B VOUT COUPLE sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ second quarter
XC1C VOUT COUPLE sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ third quarter
XC1D VOUT COUPLE sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ fourth quarter
XR1 COUPLE INPUT VSS sky130_fd_pr__res_high_po_0p35 L=1.5 $ about 1.5 kOhm, a zero that damps the follower on the coupling capacitor

* flipped voltage follower holding INPUT
XM1 GATE NB INPUT VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 $ common gate on NB, so INPUT sits near 0.1 V above VSS and a line step does not reach it
XM2 INPUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 $ 1.4 uA at rest plus the slope current; wide, since it works with about 0.1 V across it
XM3 CASCODE GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=2 $ copy of M2
XM11 COPY NB CASCODE VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 $ copy of M1, so M3's drain sits at INPUT and the copy is exact at rest
XM4 GATE SOURCE VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 $ follower's load, same as M5, 1.4 uA

* follower bias
XM5 SOURCE SOURCE VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 $ bias diode for M4 and M7
XM6 SOURCE NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 $ one unit, 1.4 uA
XC2 SOURCE VIN sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, holds M4's gate still

* rest subtraction
XM7 COPY SOURCE VIN VIN sky130_fd_pr__pfet_01v8 W=3 L=2 $ 1.5 times M4, so that 0.7 uA of slope current (0.18 V/us on 4 pF) is taken before the diode below conducts; the margin holds the copy's mismatch

* keep-alive clamp
XM13 KEEP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 $ about 30 nA
XM14 KEEP KEEP REPLICA VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 $ copy of M15 at a tenth of its density
XM16 REPLICA REPLICA VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 $ replica of the diode M9 at 30 nA
XM15 VSS KEEP COPY VIN sky130_fd_pr__pfet_01v8 W=4.2 L=0.5 $ takes the subtraction's excess, holding COPY where M9 carries about 30 nA so that it starts at once

* expansive mirror
XM9 COPY COPY VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 $ lvt diode, long so that it leaves weak inversion near 0.3 uA
XM10 STEER COPY ENABLED VIN sky130_fd_pr__pfet_01v8 W=18 L=0.15 nf=3 $ standard output: below the diode current at rest, about thirty times it once the diode passes 3 uA

* enable
XM17 BOOST_N BOOST_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ inverter
XM18 BOOST_N BOOST_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 $ inverter
XM19 ENABLED BOOST_N VIN VIN sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 $ enable switch in M10's source, 40 mV at 100 uA

* load division
XM20 KNEE KNEE VIN VIN sky130_fd_pr__pfet_01v8 W=18 L=0.15 nf=3 $ pass device at 1/67 and 0.7 uA, so KNEE sits about 0.1 V above the pass gate at the knee; M23's small size makes up the difference
XM21 KNEE NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 $ half a unit, 0.7 uA
XM22 OUT KNEE STEER VIN sky130_fd_pr__pfet_01v8_lvt W=40 L=0.35 nf=8 $ steers the boost into OUT; lvt and wide, so STEER stays 0.15 V under VIN at 50 uA
XM23 VSS OUT STEER VIN sky130_fd_pr__pfet_01v8_lvt W=4.5 L=0.35 $ gate on the pass gate itself, so it takes the boost over as the pass current passes about 0.4 mA; a ninth of M22, so that its leak at 85 C is small
XM24 STEER VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt W=4.5 L=0.35 $ held off and equal to M23, so its leak offsets M23's: at 85 C and no load STEER sits 6 mV under OUT instead of 15 mV, and M22 draws less current out of OUT; four times M23 made the core's output conductance negative at ff_hot; both leaks vanish when cold
.ends
