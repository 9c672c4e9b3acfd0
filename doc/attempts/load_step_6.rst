Load-step attempt 6: the present cut
====================================

The overshoot side is that of attempt 5 with its follower at half the current. M4 equals M5
(1.4 uA) and the subtraction M7 is 1.5 times it (W=3), a dead zone of 0.7 uA or 0.18 V/us on 4 pF.
The undershoot side is that of attempt 3, since the rebuilt side of attempt 5 oscillated at a steady
1 mA. Both cells are drawn in the core (layout/huldo_core.tcl), which passes DRC and LVS.

Runs
----

The cells were committed as a9f76c3 in a working history whose machine was shut down before it
landed (doc/design_notes.rst, Lost working history). They are the cells of this repository
without M24, which came after this record (below); the figures of the present cells are in the
README.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Run
   * - schematic core
     - ``signoff sim signoff/huldo.toml load_step --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 8``
   * - extracted core
     - ``signoff sim signoff/huldo.toml load_step load_step_1ma load_step_3ma line_step boost_shift
       --corner tt,ss_cold,ff_hot --samples 0 -j 8``

.. list-table::
   :header-rows: 1

   * - Circuit
     - Undershoot (tt / ss_cold / ff_hot)
     - Overshoot (tt / ss_cold / ff_hot)
     - Extrema
     - Settling
   * - schematic core
     - 146.2 / 117.7 / 156.9 mV
     - 121.1 / 108.3 / 132.0 mV
     - 6 / 9 / 13
     - 0.89 / 0.72 / 0.88 us
   * - extracted core, 10 mA
     - 162.4 / 125.1 / 185.4 mV
     - 125.3 / 115.7 / 141.9 mV
     - 7 / 9 / 11
     - 0.96 / 0.74 / 0.99 us
   * - extracted core, 1 mA
     - 63.7 / 45.1 / 96.7 mV
     - 64.2 / 53.9 / 63.0 mV
     - 8 / 9 / 23
     - 0.74 / 0.57 / 1.07 us
   * - extracted core, 3 mA
     - 98.6 / 81.8 / 111.6 mV
     - 87.6 / 76.4 / 95.4 mV
     - 7 / 11 / 12
     - 0.79 / 0.67 / 0.83 us

VOUT ripples less than 0.002 mV at steady load after every step. With BOOST_EN low instead of high
VOUT moves by 0.05, 0.02 and 0.27 mV (tt, ss_cold, ff_hot). On the 1.6 to 2.0 V line step the
reducers add 1.32 mV at tt, 3.27 mV at ss_cold and 0.59 mV at ff_hot, because the undershoot side's input is still
held from VIN. The overshoot side draws 5.0 to 5.9 uA at rest over 20 samples at tt, and its rest
current at OUT stays under 0.02 uA.

What happened
-------------

Against attempt 3 on the extracted core the overshoot fell from 184 / 156 / 210 to 125 / 116 /
142 mV, within 6 mV of the 120 mV aim at tt and inside it at ss_cold, and the undershoot stayed where
it was (162 / 124 / 183 mV before). Both sides still fire in bursts after the load edges, so every
extrema row stays unmet, while settling and ripple hold. The ideal element with a 2 ns second pole
(``make review-bound``) bursts in the same way, which places a realisable cut of this transfer at or
above 95 mV at ff_hot, and the undershoot side's lag of 10 to 15 ns keeps it well above that.

After this record M24 was added to the overshoot side, a leak source that offsets the leak of M23,
which pulled STEER under OUT at no load and 85 C (doc/design_notes.rst, Steering node under OUT at no load and 85 C). It cut the
untrimmed output error at ff_hot from 5.15 to 3.72 mV and moved the 10 mA undershoot and overshoot
at ff_hot to 184.7 and 141.8 mV; tt and ss_cold moved by under 0.1 mV.
