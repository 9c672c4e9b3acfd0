* Undershoot reducer: sinks extra tail current while VOUT falls
* NB is the gate of the bias block's nfet_01v8_lvt W=8 L=2 diode at 5 uA, so a W=4 L=4 unit sinks about 1.4 uA.
.subckt spike_under VIN VSS VOUT TAIL BOOST_EN NB

* slope input
XC1 VOUT COUPLE sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ about 0.08 pF; with 0.2 pF three of 20 mismatch samples, and with 0.3 pF the typical circuit at ss, -40 C, ring after a load edge
XR1 COUPLE INPUT VSS sky130_fd_pr__res_high_po_5p73 L=2 $ about 180 Ohm, wide and short so that it adds under 2 ns to the input

* flipped voltage follower holding INPUT
XM1 GATE BIAS INPUT VIN sky130_fd_pr__pfet_01v8_lvt W=6 L=1 nf=2 $ common gate at 2.9 uA, wide for gm and long for gain so that INPUT moves little
XM2 INPUT GATE VIN VIN sky130_fd_pr__pfet_01v8 W=0.45 L=0.25 $ 1.6 uA at rest plus the slope current, near minimum so that GATE stays light and fast
XM3 DIODE GATE VIN VIN sky130_fd_pr__pfet_01v8 W=1.15 L=0.25 $ copies M2 about 3 times into DIODE, counting the gain from its higher drain voltage at L=0.25
XM4 GATE NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 $ two 1.4 uA units, the follower's tail
XM11 INPUT BIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.84 L=2 nf=2 $ 1.2 uA into INPUT, so M1 runs at 2.9 uA for speed while M2 and M3 rest low

* common-gate bias
XM5 BIAS BIAS VIN VIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2 $ dense diode, so INPUT sits about 0.2 V under VIN at every corner
XM6 BIAS NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=8 $ 0.75 uA
XC2 BIAS VIN sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF, holds BIAS still; without it the follower rings at 90 MHz on the coupling capacitor

* rest cancellation
XM7 DIODE HOLD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=0.8 nf=5 $ slow diode for the rest current of M3 (4.8 uA), lvt and wide so M9 keeps 0.2 uA of it (0.6 uA at ff_hot)
XR2 SWITCHED HOLD VSS sky130_fd_pr__res_high_po_0p35 L=500 $ about 500 kOhm; any lower loads DIODE during a boost, any longer loads it with its own capacitance
XC3 HOLD VSS sky130_fd_pr__cap_mim_m3_1 W=24 L=24 $ 1.15 pF, with R2 and M7's gate a 0.6 us hold, long against the edge and short against start-up

* hold freeze while M2 is cut off
XM12 SENSE GATE VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.25 $ copy of M2, light on GATE; held in triode by M13, so it costs only 0.15 uA
XM13 SENSE NB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=6 $ 0.15 uA, so SENSE falls once M2 drops to about a tenth of its rest current
XM14 DIODE SENSE SWITCHED VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 $ opens R2 while VOUT rises faster than M2's rest current can follow, which would otherwise drag HOLD down and give a late boost

* output
XM8 DIODE DIODE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 $ fast diode, std so that it stays off at rest beside M7; drains DIODE after the edge
XM9 DRAIN DIODE VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 $ 3.6 times M8; with 40 to 64 times the boost retriggers on the ringing it causes
XM10 TAIL BOOST_EN DRAIN VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 $ enable switch, 70 mV at 700 uA; off, it leaves TAIL untouched whatever VOUT does
.ends
