fbswitch measures: resistors, capacitors and PWL sources with known answers, forward switch worse
.param level=0.9
Vrail vin 0 1.8

* switches: 3 kOhm forward and 2 kOhm reverse, 10 uA each way from 0.9 V, 1 GOhm off
Va1 a1 0 0.9
Rforward a1 b1 3k
Iforward 0 b1 10u
Va2 a2 0 0.9
Rreverse a2 b2 2k
Ireverse b2 0 10u
Vfb_a3 a3 0 0.9
Roff a3 0 1G

* open tgate leaking 0.4 nA into A, bias levels and currents
Vleak_a leak_a 0 1.0
Rleak vin leak_a 2G
Vnb nb 0 0.5
Vpb pb 0 1.2
Vbias vin_bias 0 1.8
Rbias vin_bias 0 1.8Meg
Vtail tail 0 0.3
Rtail tail 0 20k
Vunit unit 0 0.7
Runit vin unit 22Meg

* tgate stand-in: 750 Ohm at 0.5 V, 800 Ohm at 1.4 V, 1 kOhm at its worst (1.0 V), 700 Ohm at both sweep ends
Vtg_a tg_a 0 {level}
Vtg_b tg_b tg_a 1m
Btgate tg_b tg_a I=V(tg_b,tg_a)/(1000-500*abs(V(tg_a)-1.0))

* 20 fF and 40 fF probes
Vcap_tg cap_tg 0 DC 0.8 AC 1
Ctgate cap_tg 0 20f
Vcap_fb cap_fb 0 DC 0.9 AC 1
Cfbswitch cap_fb 0 40f

* hold: HOLD_N rises early and falls through 0.8 V at 305.556 ns, the gate reaches 1.79 V at 544 ns
* and ends 0.5 mV low, 250 nA through the pass device, OUT kicked 20 mV up and 35 mV down after 100 ns
Vhold hold_n 0 PWL(0 0 50n 1.8 300n 1.8 310n 0)
Vgate gate 0 PWL(0 0.4 300n 0.4 320n 0.35 400n 0.35 545n 1.8 2u 1.7995)
Vpass pass_n 0 PWL(0 0 1u 0 2u 250n)
Vout out 0 PWL(0 0.4 40n 0.4 50n 0.6 60n 0.4 300n 0.4 310n 0.42 320n 0.4 600n 0.4 610n 0.365 620n 0.4 2u 0.4)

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
