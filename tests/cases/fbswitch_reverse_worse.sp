fbswitch measures: reverse switch worse, tgate worst at the sweep end, larger kick upward
.param level=0.9
Vrail vin 0 1.8

* switches: 2 kOhm forward and 3.5 kOhm reverse, 10 uA each way from 0.9 V, 1.8 GOhm off
Va1 a1 0 0.9
Rforward a1 b1 2k
Iforward 0 b1 10u
Va2 a2 0 0.9
Rreverse a2 b2 3.5k
Ireverse b2 0 10u
Vfb_a3 a3 0 0.9
Roff a3 0 1.8G

* open tgate leaking 0.1 nA into A, bias levels and currents
Vleak_a leak_a 0 1.0
Rleak vin leak_a 8G
Vnb nb 0 0.45
Vpb pb 0 0.7
Vbias vin_bias 0 1.8
Rbias vin_bias 0 0.9Meg
Vtail tail 0 0.3
Rtail tail 0 30k
Vunit unit 0 0.7
Runit vin unit 11Meg

* tgate stand-in: 700 Ohm at 0.5 V, 1060 Ohm at 1.4 V, 1140 Ohm at its worst (1.6 V, the sweep end)
Vtg_a tg_a 0 {level}
Vtg_b tg_b tg_a 1m
Btgate tg_b tg_a I=V(tg_b,tg_a)/(500+400*V(tg_a))

* 50 fF and 10 fF probes
Vcap_tg cap_tg 0 DC 0.8 AC 1
Ctgate cap_tg 0 50f
Vcap_fb cap_fb 0 DC 0.9 AC 1
Cfbswitch cap_fb 0 10f

* hold: HOLD_N falls through 0.8 V at 205.556 ns, the gate reaches 1.79 V at 839 ns and ends 2 mV low,
* 40 uA through the pass device, OUT kicked 45 mV up and 15 mV down after 100 ns
Vhold hold_n 0 PWL(0 0 50n 1.8 200n 1.8 210n 0)
Vgate gate 0 PWL(0 0.4 700n 0.4 845n 1.85 1u 1.8 2u 1.798)
Vpass pass_n 0 PWL(0 0 1u 0 2u 40u)
Vout out 0 PWL(0 0.4 40n 0.4 50n 0.2 60n 0.4 300n 0.4 310n 0.385 320n 0.4 600n 0.4 610n 0.445 620n 0.4 2u 0.4)

.control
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
ac lin 1 1meg 1meg
set probe_plot = $curplot
let tgate_probe_current = i(vcap_tg)
let fbswitch_probe_current = i(vcap_fb)
tran 1n 2u 0 5n
set hold_plot = $curplot
let rail = v(vin)
let hold_drive = v(hold_n)
let pass_gate = v(gate)
let pass_drawn = v(pass_n)
let amplifier_side = v(out)
.endc
.include ../../benches/measure_fbswitch.inc
.end
