model sensed share: the undershoot boost is divided by the pass current at the drain voltage of regulation
* OUT is held where the pass law, taken at VIN less REF over the divider ratio (0.6 V of drain), gives
* exactly the reducer's half current: 0.54 - 0.6 + 0.1 * 0.6 = 0, so 1 mA times ln 2. VOUT falls at
* 2 V/us, once from 1.2 V and once from 1.45 V. Past a dead zone at 0 V/us with its 50 mV/us knee the
* drive is 10 uA per V/us times 0.05 times softplus(40) - softplus(0), 19.653 uA more than at rest, and
* half of it, 9.827 uA, sinks out of OUT both times. Divided by the pass current at VOUT's own level,
* the two would read 8.89 and 10.18 uA.
Vsupply VIN 0 1.8
Vreference VREF 0 0.9
Vhold OUT 0 1.26
Vforce VOUT 0 PWL(0 1.2 100n 1.2 200n 1.0)
Nloop VIN 0 VREF VOUT VOUT OUT huldo_loop_share
.model huldo_loop_share huldo_loop itail=1e-12 gout=0 cout=0 cgs=0 cgd=0 cgate=0 cc=1e-18 csense=0
+ ispec=1e-3 vth=0.6 n_pass=1.3 dibl=0.1 lambda=0 alpha=1 ratio=0.75
+ under_gain=10e-6 under_threshold=0 under_limit=1 under_tau=1e-9 under_half=0.693147e-3 under_power=1 over_gain=0
.control
set num_threads=1
tran 0.1n 190n
let from_regulation_ua = 1e6 * (i(vhold)[length(i(vhold)) - 1] - i(vhold)[0])
print from_regulation_ua
alter @vforce[pwl] = [ 0 1.45 100n 1.45 200n 1.25 ]
tran 0.1n 190n
let from_above_ua = 1e6 * (i(vhold)[length(i(vhold)) - 1] - i(vhold)[0])
print from_above_ua
.endc
.end
