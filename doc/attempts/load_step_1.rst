Load-step attempt 1: linear split devices
=========================================

The first cut boosted the main pair's common tail, which pulled OUT the wrong way before the
mirror followed. This attempt gives each reducer a path of its own to OUT instead. About 2 pF of
cap_mim_m3_1 couples VOUT into a flipped voltage follower, whose device carries its rest current
plus the displacement current, and mirrors copy that current on to a split device. On the
undershoot side the split device is an extra REF-side input device whose tail is the copied
current, so its drain sinks OUT. On the overshoot side a PMOS mirror pushes the copy into OUT.
The transfer is linear: the current into OUT is the slope of VOUT times an effective capacitance,
and every stage carries a rest current of its own.

.. list-table::
   :header-rows: 1

   * - Step
     - Circuit
     - Effective gain
   * - 1a
     - followers and mirrors with rest current in every stage, rest current subtracted before OUT
     - about 50 pF
   * - 1b
     - as 1a, with the rest current over-subtracted so that the output device rests off
     - about 45 pF
   * - 1c
     - as 1b, with floors on the mirror nodes and a 1:1 output mirror
     - about 5 pF

Runs
----

Each step was run on the schematic with ``signoff sim signoff/huldo.toml load_step --corner C``
at tt, ss_cold and ff_hot on 2026-12-24, before the core was drawn. The circuits were edits of the
reducer cells in working copies that were not kept, and no commit holds them. The reducers
committed just before them are the first cut and just after them attempt 3 (commit 5d55244), so
the figures below cannot be made again from the repository.

.. list-table::
   :header-rows: 1

   * - Step
     - Undershoot (tt / ss_cold / ff_hot)
     - Overshoot (tt / ss_cold / ff_hot)
     - Result
   * - First cut, for reference
     - 241 / 202 / 264 mV
     - 170 / 144 / 197 mV
     - stable, 4 extrema beyond 6 mV after the falling edge
   * - 1a
     - 315 / 347 / 285 mV
     - 339 / 332 / 260 mV
     - oscillates after every edge
   * - 1b
     - 202 / 167 / 164 mV
     - 279 / 376 / 238 mV
     - oscillates at 10 mA, about 300 mV peak to peak
   * - 1c
     - 222 / 202 / 232 mV
     - 145 / 114 / 181 mV
     - 15 to 21 extrema after the rising edge, and one mismatch sample of 20 never settles

What happened
-------------

A linear drive of 40 to 60 pF closes a second loop around the pass device, the slope loop. At
10 mA a current into OUT moves VOUT through about 7 kOhm (the nulling resistor in series with
the Miller capacitor, with the pass device as a follower) out to about 20 MHz, so such a drive
has 30 to 40 dB of loop gain up to tens of MHz. The flipped voltage follower on the coupling
capacitor is itself a lightly damped second-order loop near 10 to 50 MHz, and a second pole of
1 ns or more in the sensing path is enough to make the slope loop oscillate at 10 mA.

The rest current was the other problem. It has to be removed before OUT, since calibration runs
with the reducers off and never sees its error. In 1a the two sides were 5 uA apart at rest and
VOUT moved 38 mV. Over-subtracting it (1b) fixed the rest point but not the oscillation, and
cutting the gain to about 5 pF (1c) left a circuit that no longer oscillated but still rang after
the rising edge, and gained only 0 to 32 mV of undershoot on the first cut. This led to the expansive
transfer of attempt 2, which is small at rest and large only once the slope passes a threshold.

The analysis behind these figures is in the design notes, Load-step attempts and why 60 mV is out
of reach.
