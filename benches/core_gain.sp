HULDO core open-loop DC gain, FB swept with OUT on the pass device's gate
* supply, reference and bias; REF is the regulator's 0.9 V, which FB meets with VOUT at 1.2 V
Vin VIN 0 {vdd}
Vref_source ref_source 0 0.9
Rref ref_source REF 1k
Ibias VIN NB 5u
Rbias_source NB 0 10meg

* bias block's NB diode and PB branch as kit devices, so NB and PB sit where the bias cell puts them
XMnb NB NB 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs1 PB NB SINK1 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs2 SINK1 NB SINK2 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs3 SINK2 NB SINK3 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs4 SINK3 NB SINK4 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs5 SINK4 NB 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpb PB PB VIN VIN sky130_fd_pr__pfet_01v8 W=20 L=4 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38

* trim code 16 (T4 high, the rest low), reducers disabled, reducer sense input at 1.2 V
Vt4 T4 0 {vdd}
Vt3 T3 0 0
Vt2 T2 0 0
Vt1 T1 0 0
Vt0 T0 0 0
Vboost BOOST_EN 0 0
Vsense VOUT 0 1.2
Vfb FB 0 0.9

Xcore VIN 0 REF FB OUT DIODE VOUT NB PB BOOST_EN T0 T1 T2 T3 T4 huldo_core

* The pass device as in the pass cell, gate on OUT and drain held at 1.2 V. Its drain current marks
* where OUT sits at the gate voltage of a 1 mA load at each corner, and the measure reads the slope there.
Vrail RAIL 0 1.2
XMp1 RAIL OUT VIN VIN sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
XMp2 RAIL OUT VIN VIN sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
XMp3 RAIL OUT VIN VIN sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38

.control
set num_threads=1
save v(OUT) i(vrail)
dc vfb 0.88 0.92 50u
let out = v(OUT)
let load_ma = 1000*i(vrail)
let reference = 0.9
.endc
.include measure_core_gain.inc
.end
