* Undershoot reducer: sinks current from OUT through an extra REF-side device while VOUT falls
* NB is the gate of the bias block's nfet_01v8_lvt W=8 L=2 diode at 5 uA, so a W=4 L=4 unit sinks about 1.4 uA.
.subckt spike_under VIN VSS VOUT REF OUT BOOST_EN NB

* slope input
XC1A VOUT COUPLE sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ half of about 2 pF, so that 1 V/us gives 2 uA of displacement current; two halves, since the kit's MIM cell stops at 30 um a side
XC1B VOUT COUPLE sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ second half
XR1 COUPLE INPUT VSS sky130_fd_pr__res_high_po_0p35 L=1.5 $ about 1.5 kOhm, a zero that damps the follower on the coupling capacitor

* flipped voltage follower holding INPUT
XM1 GATE BIAS INPUT VIN sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 $ common gate, wide for gm at 2.8 uA
XM2 INPUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=1 $ 2.8 uA at rest plus the slope current
XM3 CASCODE GATE VIN VIN sky130_fd_pr__pfet_01v8 W=2 L=1 $ copy of M2
XM13 LIMIT BIAS CASCODE VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=8 $ cascode on BIAS, four times M1 so that M3 keeps its drain voltage up to about 30 uA
XM4 GATE NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 $ two units, 2.8 uA, the follower's tail and M2's rest current

* common-gate bias
XM5 BIAS BIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=2 $ dense diode at M6's current, so INPUT sits about 0.25 V under VIN
XM6 BIAS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=4 $ one unit
XC2 BIAS VIN sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, holds BIAS still

* rest subtraction
XM7 LIMIT NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=9 L=4 nf=2 $ 1.12 times M4, so that about 0.35 uA of slope current (0.17 V/us) goes to the clamp M19 before the diode below conducts; this margin keeps mismatch from lifting the rest current

* keep-alive clamp
XM17 KEEP BIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 $ about 60 nA, a 1/24 copy of M5
XM18 KEEP KEEP REPLICA VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 $ level shift, copied by M19
XM20 REPLICA REPLICA VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 $ replica of the diode M8 at M17 current
XM19 VIN KEEP LIMIT VSS sky130_fd_pr__nfet_01v8_lvt W=1.26 L=0.5 $ supplies the subtraction excess at about twice the density of M18, holding LIMIT where M8 carries about 30 nA, so the diode starts at once but sinks little from OUT at rest

* load sense
XM14 DUMP OUT VIN VIN sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 $ replica of the 1200 um pass device at 1/1000, gate on OUT: 10 uA at full load, 0.1 uA idle
XM15 DUMP DUMP SHIFT VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.5 $ raises DUMP above SHIFT by the log of the replica current
XM16 VIN REF SHIFT VSS sky130_fd_pr__nfet_01v8_lvt W=2.1 L=0.5 $ follower from REF, 2.5 times M15's width
XM21 SHIFT NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=6 L=4 $ about 2 uA for the follower

* expansive mirror
XM8 LIMIT LIMIT VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=2 $ lvt diode, long so that it leaves weak inversion near 0.3 uA
XM9 DRAIN LIMIT VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.5 $ standard output 0.1 V above the diode threshold: about the input at rest and 15 times once the diode is in strong inversion; at twice this width the boost came in three bursts on one edge

* enable and split input device
XM10 DRAIN BOOST_EN SWITCHED VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 $ enable switch
XM12 OUT REF SWITCHED VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 $ extra REF-side input device; its drain pulls the pass gate down at once
XM22 VIN DUMP SWITCHED VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 $ same as M12 with its gate on DUMP, so it takes a share of the boost that grows as the load current, about 0.4 mA for half
.ends
