fbswitch, tgate, pullup and bias
* supplies
Vin vin 0 {vdd}
Vbias vin_bias 0 {vdd}

* switch controls from kit cells on VIN
Vhigh high 0 {vdd}
Vlow low 0 0
Xon high 0 0 vin vin on sky130_fd_sc_hd__buf_2
Xoff low 0 0 vin vin off sky130_fd_sc_hd__buf_2

* fbswitch on, 10 uA each way with both ends near 0.9 V
Vfb_a1 a1 0 0.9
Itest1 0 b1 10u
X1 vin 0 a1 b1 on fbswitch
Vfb_a2 a2 0 0.9
Itest2 b2 0 10u
X2 vin 0 a2 b2 on fbswitch

* fbswitch off with 0.9 V across, as the run switch sees it during calibration
Vfb_a3 a3 0 0.9
Vfb_b3 b3 0 0
X3 vin 0 a3 b3 off fbswitch

* tgate closed, 1 mV across at a level swept over the gate swing
.param level=0.9
Xtg_on high 0 0 vin vin tg_on sky130_fd_sc_hd__buf_2
Xtg_on_n high 0 0 vin vin tg_on_n sky130_fd_sc_hd__inv_2
Vtg_a tg_a 0 {level}
Vtg_b tg_b tg_a 1m
X4 vin 0 tg_a tg_b tg_on tg_on_n tgate

* bias from the bench current, loaded by the amplifier tail (three units) and one trim unit
Ibias 0 ibias 5u
Rsource ibias 0 10Meg
Csource ibias 0 1p
X5 vin_bias 0 ibias nb pb bias
Vtail tail 0 0.3
XMtail1 tail nb 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtail2 tail nb 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtail3 tail nb 0 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vunit unit 0 {vdd-1.1}
XMunit unit pb vin vin sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tgate open with B at VIN and A where the amplifier output sits during calibration
Vleak_a leak_a 0 {vdd-0.8}
X10 vin 0 leak_a vin low high tgate

* small-signal capacitance probes
Vcap_tg cap_tg 0 DC 0.8 AC 1
X8 vin 0 cap_tg vin low high tgate
Vcap_fb cap_fb 0 DC 0.9 AC 1
X9 vin 0 cap_fb cap_fb on fbswitch

* hold: the tgate opens first, then the pullup raises the pass gate from 0.4 V
Vhold hold_source 0 PWL(0 0 100n 0 102n {vdd})
Rhold hold_source hold 50
Xrun hold 0 0 vin vin run sky130_fd_sc_hd__inv_2
Xrun_n hold 0 0 vin vin run_n sky130_fd_sc_hd__buf_2
Xhold_delay hold 0 0 vin vin hold_delayed sky130_fd_sc_hd__buf_2
Xhold_n hold_delayed 0 0 vin vin hold_n sky130_fd_sc_hd__inv_2
Vamplifier amplifier 0 0.4
Ramplifier amplifier out 1.3Meg
Cout out 0 0.15p
X6 vin 0 out gate run run_n tgate
X7 vin gate hold_n pullup
X11 vin gate vout 0 pass
Vpass vout 0 0

.control
set num_threads=1

* operating point: switches and bias
op
set switch_plot = $curplot
let forward_end = v(b1)
let reverse_end = v(b2)
let off_current = i(vfb_a3)
let tgate_off_current = i(vleak_a)
let nb_level = v(nb)
let pb_level = v(pb)
let bias_current = i(vbias)
let tail_current = i(vtail)
let unit_current = i(vunit)

* tgate at 0.5 V, 1.4 V and swept over 0.4 V to VIN
alterparam level=0.5
reset
op
set tgate_low_plot = $curplot
let tgate_current = i(vtg_b)
alterparam level=1.4
reset
op
set tgate_high_plot = $curplot
let tgate_current = i(vtg_b)
dc vtg_a 0.4 1.6 0.01
set tgate_sweep_plot = $curplot
let tgate_current = i(vtg_b)

* capacitance probes at 1 MHz
ac lin 1 1meg 1meg
set probe_plot = $curplot
let tgate_probe_current = i(vcap_tg)
let fbswitch_probe_current = i(vcap_fb)

* hold transient
tran 1n 2u
set hold_plot = $curplot
let rail = v(vin)
let hold_drive = v(hold_n)
let pass_gate = v(gate)
let pass_drawn = i(vpass)
let amplifier_side = v(out)
.endc
.include measure_fbswitch.inc
.end
