* HULDO model fit: pass device current law, gate capacitance and Miller branch, divider, run switch
.csparam vdd={vdd}
Vin VIN 0 {vdd}
Vgate GATE 0 {vdd - 0.6} AC 1
Vdrain DRAIN 0 1.2
Xpass VIN GATE DRAIN 0 pass

Vtop TOP 0 1.2
Xdivider TOP TAP 0 divider

* run switch, closed, with 1 uA through it at the FB level
Vrun_a RUN_A 0 0.9
Vrun_on RUN_ON 0 {vdd}
Xrun VIN 0 RUN_A RUN_B RUN_ON fbswitch
Irun RUN_B 0 1u

* what hangs on OUT and the pass gate besides the pass cell and the core: the closed transmission gate with
* both sides on one net, the idle pull-up, the comparator's input and the assembly's 10 fF wire estimate
Vnet NET 0 {vdd - 0.6} AC 1
Vhigh HIGH 0 {vdd}
Vinn INN 0 0.8
Xisolate VIN 0 NET NET HIGH 0 tgate
Xpullup VIN NET HIGH pullup
Xcompare VIN 0 NET INN 0 DECISION comparator
Cw_out NET 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdrain) i(vgate) i(vtop) v(tap) v(gate) v(drain) v(run_b) i(vnet)

* current law over the gate and drain range a load step reaches
let gate_low = vdd - 1.4
let gate_high = vdd - 0.1
dc vgate $&gate_low $&gate_high 5m vdrain 1.0 1.4 0.1
let vsg = vdd - v(gate)
let vsd = vdd - v(drain)
let current = i(vdrain)
wrdata pass_iv.txt vsg vsd current

* gate levels of the idle, 1 mA and 10 mA points at VOUT = 1.2 V
dc vgate $&gate_low $&gate_high 1m
let current = i(vdrain)
meas dc gate_idle when current=80u
meas dc gate_mid when current=1m
meas dc gate_full when current=10m
print gate_idle gate_mid gate_full
set gate_idle_dc = "$&gate_idle"
set gate_mid_dc = "$&gate_mid"
set gate_full_dc = "$&gate_full"

* admittances at each of those levels
alter vgate dc = $gate_idle_dc
ac dec 10 10k 1g
let gate_current = -i(vgate)
let drain_current = i(vdrain)
wrdata pass_ac_idle.txt gate_current drain_current
alter vgate dc = $gate_mid_dc
alter vnet dc = $gate_mid_dc
ac dec 10 10k 1g
let gate_current = -i(vgate)
let drain_current = i(vdrain)
wrdata pass_ac_mid.txt gate_current drain_current
let network_current = -i(vnet)
wrdata gate_network.txt network_current
alter vgate dc = $gate_full_dc
ac dec 10 10k 1g
let gate_current = -i(vgate)
let drain_current = i(vdrain)
wrdata pass_ac_full.txt gate_current drain_current

op
let divider_resistance = 1.2 / abs(i(vtop))
let divider_ratio = v(tap) / 1.2
let switch_resistance = (0.9 - v(run_b)) / 1u
print divider_resistance divider_ratio switch_resistance
.endc
