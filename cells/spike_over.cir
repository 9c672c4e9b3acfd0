* Overshoot reducer: pushes current into OUT through a PMOS mirror of its own while VOUT rises
* NB is the gate of the bias block's nfet_01v8_lvt W=8 L=2 diode at 5 uA, so a W=4 L=4 unit sinks about 1.4 uA.
.subckt spike_over VIN VSS VOUT OUT BOOST_EN NB

* slope input
XC1A VOUT COUPLE sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ half of about 2 pF, so that 1 V/us gives 2 uA of displacement current; two halves, since the kit's MIM cell stops at 30 um a side
XC1B VOUT COUPLE sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ second half
XR1 COUPLE INPUT VSS sky130_fd_pr__res_high_po_0p35 L=1.5 $ about 1.5 kOhm, a zero that damps the follower on the coupling capacitor

* flipped voltage follower holding INPUT
XM1 GATE NB INPUT VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 $ common gate on NB, wide so that INPUT sits near 0.1 V above VSS
XM2 INPUT GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 $ 2.8 uA at rest plus the slope current
XM3 CASCODE GATE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 $ copy of M2
XM11 COPY NB CASCODE VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 $ copy of M1, so M3's drain sits at INPUT and the copy is exact at rest
XM4 GATE SOURCE VIN VIN sky130_fd_pr__pfet_01v8 W=4 L=2 $ follower's load, twice M5, 2.8 uA

* follower bias
XM5 SOURCE SOURCE VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=2 $ bias diode for M4 and M7
XM6 SOURCE NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 $ one unit, 1.4 uA
XC2 SOURCE VIN sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, holds M4's gate still

* rest subtraction
XM7 COPY SOURCE VIN VIN sky130_fd_pr__pfet_01v8 W=4.5 L=2 $ 1.12 times M4, so that 0.3 uA of slope current (0.15 V/us) is taken before the diode above conducts

* keep-alive clamp
XM13 KEEP NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20 $ about 30 nA
XM14 KEEP KEEP REPLICA VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 $ copy of M15 at a tenth of its density
XM16 REPLICA REPLICA VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 $ replica of the diode M9 at 30 nA
XM15 VSS KEEP COPY VIN sky130_fd_pr__pfet_01v8 W=4.2 L=0.5 $ takes the subtraction's excess, holding COPY where M9 carries about 30 nA so that it starts at once

* load sense
XM12 COPY OUT VIN VIN sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 $ replica of the pass device at 1/2000, gate on OUT, adds 5 uA at full load to the subtraction so the threshold rises with the load

* expansive mirror
XM9 COPY COPY VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 $ standard diode
XM10 OUT COPY ENABLED VIN sky130_fd_pr__pfet_01v8_hvt W=12 L=0.15 nf=2 $ hvt output 75 mV above the diode's threshold: about a seventh of 12 at rest, 12 at full current

* enable
XM17 BOOST_N BOOST_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ inverter
XM18 BOOST_N BOOST_EN VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 $ inverter
XM19 ENABLED BOOST_N VIN VIN sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 $ enable switch in M10's source, 40 mV at 100 uA
.ends
