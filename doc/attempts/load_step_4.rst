Load-step attempt 4: the overshoot push divided by the load
===========================================================

The overshoot reducer of attempt 3 gave under 0.2 uA, because a replica at 1/2000 raised its
threshold with the load, which is full exactly when the overshoot starts. This attempt removed that
replica and divided the push by the load instead. The front end stayed as it was (about 2 pF, later
4 pF, into a flipped voltage follower on NB, a cascoded copy, a subtraction and a keep-alive
clamp). The expansive mirror became an lvt diode (W=0.42, L=1) driving a standard pfet_01v8 output
at L=0.15, which gives about the diode current at rest and ten to thirty times it above 3 uA. The
output feeds a steering pair: M22 to OUT with its gate on a knee diode (a pfet_01v8 copy of the pass
device carrying 0.7 uA) and M23 to VSS with its gate on OUT, the pass gate itself, so the share that
reaches OUT falls as the pass current rises without any replica lag. The undershoot side was the
cut of attempt 3.

The variants were run in a working copy that was not kept; the netlist changes are given below
so that each can be typed in again on top of commit 850e14d.

Runs
----

``signoff sim signoff/huldo.toml load_step --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 3``
on the schematic core, and a transfer bench outside the project (VOUT ramped at 0.1 to 10 V/us
with OUT held at its idle, 1 mA and 10 mA levels).

.. list-table::
   :header-rows: 1

   * - Variant
     - Undershoot (tt / ss_cold / ff_hot)
     - Overshoot (tt / ss_cold / ff_hot)
     - Extrema
   * - a. attempt 3 without its threshold replica, no division
     - 144.9 / 116.5 / 155.1 mV
     - 170.0 / 145.1 / 197.7 mV
     - 24 / 17 / 15
   * - b. 4 pF, lvt diode to a W=18 output straight into OUT, no division
     - no figures: VOUT 1257.5 mV (tt) and 818.9 mV (ff_hot) at 10 mA
     -
     -
   * - c. as b with a steering pair of pfet_01v8_lvt W=40 L=0.35, knee diode W=4.2
     - 145.7 / 117.0 / no figures
     - 131.8 / 124.7 / no figures
     - 4 / 7 / -
   * - d. as c with pfet_01v8 W=40 L=0.15 in the pair
     - 145.7 / 117.0 / 156.2 mV
     - 164.2 / 139.2 / 192.7 mV
     - 4 / 7 / 4
   * - e. as c with M23 a pfet_01v8 W=40 L=0.15 and M22 lvt
     - no figures at tt and ff_hot; 158.7 mV at ss_cold
     - 200.0 mV at ss_cold
     - 71 at ss_cold
   * - f. as c with M22 W=80, M23 W=10 L=1, knee diode W=33.6
     - no figures at tt and ff_hot; 117.0 mV at ss_cold
     - 109.1 mV at ss_cold
     - 17 at ss_cold

"No figures" means the load-step bench found VOUT more than 12 mV from 1.2 V before an edge.

What happened
-------------

Without division (a, b) the overshoot side fires in bursts at 10 mA, or holds the loop in a
relaxation oscillation, as the ideal bound predicted for a dead zone without load division.

With the lvt pair (c) the overshoot fell from 170 to 132 mV at tt, but at ff_hot VOUT sat 25.8 mV
high at no load. The transfer bench showed why: with OUT near VIN the pair drew 2.3 uA out of OUT,
M22 conducting backwards from OUT into the steering node and M23 leaking that current to VSS at
85 C. Less pass gate drive raises VOUT, the amplifier then drives OUT higher, and the leak grows.

A standard pair (d) does not leak, but it needs about 0.65 V of gate drive at 50 uA, so the steering
node runs into VIN and the push stops near 4 uA. Mixing the types (e) or weakening the dump with a
long device (f) moved the knee far above 1 mA, and the 10 mA loop rang again.
