* Switch, tgate, bias and pullup figures. Every analysis opens a plot of its own, so the bench
* names each plot in a variable (switch_plot, tgate_low_plot, tgate_high_plot, tgate_sweep_plot,
* probe_plot, hold_plot) and the vectors read below inside it. Currents are source currents.
.control

* switches carry 10 uA each way from 0.9 V; the bench bias is 5 uA
setplot $switch_plot
let r_on_ohm = max((forward_end-0.9)/10u, (0.9-reverse_end)/10u)
print r_on_ohm
let off_leak_na = -1e9*off_current
print off_leak_na
let tgate_off_leak_na = 1e9*tgate_off_current
print tgate_off_leak_na
let nb_v = nb_level
let pb_v = pb_level
let bias_ua = 5 - 1e6*bias_current
let pb_branch_ua = -1e6*bias_current
let tail_ua = -1e6*tail_current
let dac_unit_na = 1e9*unit_current
print nb_v pb_v bias_ua pb_branch_ua tail_ua dac_unit_na

* tgate resistance with 1 mV across at 0.5 V, 1.4 V and its worst over the sweep
setplot $tgate_low_plot
let tgate_r_low_ohm = -1m/tgate_current
print tgate_r_low_ohm
setplot $tgate_high_plot
let tgate_r_high_ohm = -1m/tgate_current
print tgate_r_high_ohm
setplot $tgate_sweep_plot
let tgate_r = -1m/tgate_current
let tgate_r_max_ohm = vecmax(tgate_r)
print tgate_r_max_ohm

* capacitance from 1 V probes at 1 MHz: the amplifier side of the open tgate, a closed fbswitch
setplot $probe_plot
let tgate_off_ca_ff = 1e15*abs(imag(tgate_probe_current))/(2*pi*1meg)
let fbswitch_c_ff = 1e15*abs(imag(fbswitch_probe_current))/(2*pi*1meg)
print tgate_off_ca_ff fbswitch_c_ff

* hold: the tgate opens first, then the pullup raises the pass gate; OUT rests at 0.4 V
setplot $hold_plot
meas tran hold_edge when hold_drive=0.8 fall=1
meas tran supply find rail at=2u
let settled = supply-10m
meas tran gate_high when pass_gate=settled rise=1
let pullup_ns = 1e9*(gate_high-hold_edge)
meas tran pass_current find pass_drawn at=2u
let pass_leak_na = 1e9*pass_current
meas tran gate_end find pass_gate at=2u
let gate_drop_uv = 1e6*(supply-gate_end)
meas tran out_high max amplifier_side from=100n to=2u
meas tran out_low min amplifier_side from=100n to=2u
let tgate_kick_mv = 1e3*max(out_high-0.4, 0.4-out_low)
print pullup_ns gate_drop_uv pass_leak_na tgate_kick_mv
.endc
