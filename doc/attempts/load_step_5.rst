Load-step attempt 5: a narrow dump, and the undershoot input referred to VSS
============================================================================

The overshoot side is attempt 4c with two changes that remove the leak from OUT. The dump device
M23 is a ninth of M22 (pfet_01v8_lvt W=4.5 L=0.35), so its leak at 85 C stays below the output's
rest current, and the knee diode is wider (W=36), which lifts the knee node about 0.1 V toward VIN
and sets the half point back near 0.4 mA. The steering node then never falls below OUT at rest. The
coupling capacitor is 4 pF, the follower runs at 2.8 uA, and the subtraction is 1.5 times the copy
(M7 W=6), a dead zone of 1.4 uA or 0.35 V/us.

The undershoot side was rebuilt in three steps in a second working copy. Its input became an nfet
follower whose level is an nfet's own Vgs above VSS, so a line step no longer reads as a load step.
A pfet_01v8_lvt mirror at half ratio copies the follower's current, a current 1.3 times the copy's
rest (0.2 V/us) is subtracted, an lvt diode drives a linear output of ten times its current, an
NB-biased device clamps the boost near 50 uA, and the dump replica's level shift became a flipped
follower, which moves the half point from 0.4 to 3 mA. Rest supply fell from about 10 to 4.3 uA.
The cell was committed as 332de31 in a working history whose machine was shut down before it
landed (doc/design_notes.rst, Lost working history). That commit is not in this repository, the
cell's netlist was not kept elsewhere, and its figures below cannot be made again from a clone;
its earlier steps were not kept either.

Runs
----

``signoff sim signoff/huldo.toml load_step --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 3``
and ``signoff sim signoff/huldo.toml reducer --corner tt,ss_cold,ff_hot --schematic --samples 0``
on the schematic core.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Undershoot (tt / ss_cold / ff_hot)
     - Overshoot (tt / ss_cold / ff_hot)
     - Extrema
   * - new overshoot side, undershoot side of attempt 3
     - 145.6 / 117.0 / 156.9 mV
     - 132.2 / 125.7 / 144.4 mV
     - 4 / 9 / 5
   * - new undershoot side, step 1: standard pfet mirror
     - 199 mV at ss_cold
     -
     -
   * - step 1 with an lvt mirror at L=1
     - 152 / 130 / 157 mV
     -
     - rest current at OUT 0.14 to 0.35 uA
   * - step 2: linear output of twenty times
     - 149 / 155 / 161 mV
     -
     - up to 12
   * - step 3, with the new overshoot side
     - 140.7 / 130.6 / 164.4 mV
     - 132.3 / 125.9 / 144.6 mV
     - 5 / 11 / 11

With both new sides the reducers drew 4.2 uA (undershoot) and 7.7 uA (overshoot) from VIN at rest
at tt, 11.9 uA in all.

What happened
-------------

The overshoot fell by about 40 mV at tt and 50 mV at ff_hot against attempt 3, and the leak from
OUT was gone at every corner. The undershoot side met its constraints (a VSS-referred input, under
5 uA, 0.02 to 0.05 uA of rest current at OUT over 20 samples, VOUT moving 0.2 to 0.3 mV between
BOOST_EN high and low) but not its aim. Its sensing lag stayed at 10 to 15 ns: at 5 ns into the ramp
VOUT has fallen only 4 mV, and holding the input within 1 to 2 mV while 2 pF passes the slope current
needs about 1.5 mS of input conductance, some forty times what a follower gives at a microampere.
The boost then arrives in two bursts, so the extrema grew. Between the two reducers the recovery
after the undershoot, which rises at about 0.4 V/us, also woke the overshoot side at ff_hot.

On the extracted core this undershoot side lost 33 mV at tt to the core's wiring (174 / 153 /
192 mV against 141 / 133 / 165 mV on the schematic), twice what the old side lost, since its
follower and mirror run at a few hundred nanoamperes. Worse, the 0 to 1 mA load step showed that
it oscillates at a steady 1 mA at ss_cold, 120 mV peak to peak at 11 MHz
(``signoff sim signoff/huldo.toml load_step_1ma --corner ss_cold``, extracted core, commit 332de31 of the lost history).
With its output disconnected the regulator held 1 mA cleanly, and with the overshoot side's output
disconnected it still oscillated, so the cause is this side alone. Moving its knee down to 1 mA
(M15 W=2.5) did not stop it. The present cut therefore keeps the undershoot side of attempt 3.
