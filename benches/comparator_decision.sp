comparator decision on 1 mV at the level calibration gives, comparator alone
* supplies, the comparator on its own source for its idle current
Vin vin 0 {vdd}
Vcomparator vin_comparator 0 {vdd}
Vss vss 0 0

* Calibration shorts both amplifier inputs to VREF, so OUT and DIODE sit near the mirror's diode
* level. A replica of the amplifier at balance sets that level: both halves of its pair and
* mirror share one node, and the DAC's mid-code share feeds it from both sides. The bias cell
* stays out of this bench, so its mirrors are ideal sources: the tail takes its nominal 15 uA,
* and the DAC's 16 units on each side carry 0.765 uA, what they carry in the regulator's
* comparator bench at every corner. The level at ss, -40 C comes out 3 mV lower than there
* (0.451 V), because that bench's tail carries 14.2 uA.
Vreference reference 0 0.9
Itail tail 0 15u
XMpair_diode level reference tail 0 sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMpair_out level reference tail 0 sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMdiode level level vin vin sky130_fd_pr__pfet_01v8 W=160 L=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XMmirror level level vin vin sky130_fd_pr__pfet_01v8 W=160 L=2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
Itrim_diode vin level 0.765u
Itrim_out vin level 0.765u

* amplifier outputs, 1 MOhm and 0.15 pF each; the difference is +1, -1, +1 mV for the three trials
Vdiff diff 0 PWL(0 0.5m 1.7u 0.5m 1.71u -0.5m 3.7u -0.5m 3.71u 0.5m)
Bp sp 0 V={v(level)+v(diff)}
Bn sn 0 V={v(level)-v(diff)}
Rp sp inp 1Meg
Rn sn inn 1Meg
Cp inp 0 0.15p
Cn inn 0 0.15p

* clock gating as in the regulator, one strobe per trial at 1.25, 3.25 and 5.25 us
Vclock clock_source 0 PULSE(0 {vdd} 250n 2n 2n 248n 500n)
Rclock clock_source clock 50
Venable enable 0 PWL(0 0 1.124u 0 1.126u {vdd} 1.624u {vdd} 1.626u 0 3.124u 0 3.126u {vdd} 3.624u {vdd} 3.626u 0 5.124u 0 5.126u {vdd} 5.624u {vdd} 5.626u 0)
Xand clock enable vss vss vin vin clk sky130_fd_sc_hd__and2_1

X1 vin_comparator vss inp inn clk q comparator
Xload q vss vss vin vin q_buffered sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save v(vin) v(inp) v(clk) v(q) i(vcomparator)
tran 0.5n 5.8u 0 0.1n
let rail = v(vin)
let strobe = v(clk)
let decision = v(q)
let plus_input = v(inp)
let drawn = -i(vcomparator)
.endc
.include measure_comparator.inc
.end
