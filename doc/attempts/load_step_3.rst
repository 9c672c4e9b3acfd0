Load-step attempt 3: undershoot gain divided by the load
========================================================

This is the present cut of both reducers. It is attempt 2b with the undershoot boost divided by
the load current. About 2 pF couples VOUT into a flipped voltage follower, a cascoded copy of its
device gives the same current on a second branch, a fixed current 12 % above the rest current is
subtracted, and the rest feeds an expansive mirror, an lvt diode held near 30 nA by a keep-alive
follower and driving a standard-threshold output. On the undershoot side that output is the tail
of an extra REF-side input device whose drain sinks OUT. A replica of the pass device at 1/1000,
with its gate on OUT, steers a share of that tail into a second device on a dump node, and the
share grows with the load (half near 0.4 mA), so the boost fades at full load. The overshoot side
pushes OUT through a PMOS mirror with an hvt output, and its threshold rises with the load through
a replica at 1/2000.

The attempt was made in two steps. 2c (commit 5d55244) is the circuit above with the undershoot
mirror output at W=6. Its boost came in three bursts on one edge, so the output was halved to W=3
(commit 3500360), which is the cut drawn in the core since commit c0ecc69. The self-cascode input
pair (commit 935ce7b) changed the amplifier under the same reducers.

Runs
----

Every figure below is from a ``signoff`` run that can be made again at the commit named.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Run
   * - 2c, schematic
     - ``signoff sim signoff/huldo.toml load_step --corner C`` at commit 5d55244, tt, ss_cold and ff_hot
   * - halved output, schematic
     - the same command at commit 3500360
   * - halved output, extracted core
     - ``signoff run signoff/huldo.toml`` in CI at commit c025062
   * - halved output, extracted core, self-cascode pair
     - ``signoff run signoff/huldo.toml``, the sign-off run of commit 7251d4e
   * - the same, again
     - ``signoff sim signoff/huldo.toml load_step --corner tt,ss_cold,ff_hot --samples 0 -j 3`` at
       commit 850e14d

.. list-table::
   :header-rows: 1

   * - Circuit
     - Undershoot (tt / ss_cold / ff_hot)
     - Overshoot (tt / ss_cold / ff_hot)
     - Extrema
     - Settling
   * - 2c, schematic
     - 119 / 106 / 140 mV
     - 166 / 143 / 191 mV
     - 7
     -
   * - halved output, schematic
     - 138 / 108 / 149 mV
     - 166 / 143 / 191 mV
     - 4 to 7
     - within 0.95 us
   * - halved output, extracted core
     - 154 / 119 / 175 mV
     - 176 / 149 / 202 mV
     - 5 to 7
     -
   * - with the self-cascode pair, 7251d4e
     - 162 / 124 / 183 mV
     - 184 / 156 / 210 mV
     - 5 to 7
     - at most 1.00 us
   * - with the self-cascode pair, 850e14d
     - 161.5 / 124.2 / 182.84 mV
     - 184.32 / 155.73 / 210.26 mV
     - 5 / 7 / 5
     - 0.955 / 0.862 / 0.998 us

Blank cells were not recorded by their run.

What happened
-------------

Dividing the undershoot gain by the load let the sensing path keep its two poles without the
10 mA oscillation of attempts 1 and 2a, and at full width it gave the lowest undershoot of any
attempt, but the boost fired in bursts and turned VOUT seven times beyond 6 mV. Halving the
output removed the bursts at tt at a cost of 2 to 19 mV of undershoot. The overshoot side stays
below 0.2 uA on the reducer bench, so the overshoot is that of the loop alone.

Drawing the core added 26 to 27 mV of undershoot and 11 mV of overshoot at ff_hot. The likely
cause is the wiring capacitance on the reducers' inner nodes, which delays a boost that was
already late. The self-cascode pair added about 8 mV more through its capacitance on OUT. The
present figures, 183 mV of undershoot and 210 mV of overshoot at ff_hot on the extracted core,
are three times the specification's 60 mV or more. The extrema row stays open with them,
because the Miller kick at the load release and the remaining bursts turn VOUT more than once.

The slope loop sets the limit. A sensing path fast enough to act within the 0.3 us edge needs a
flipped voltage follower on the coupling capacitor, which is a second pole, and with a second
pole the slope loop stays stable only when its gain is divided by the load or made expansive.
Both cost most of the gain that 60 mV would need. The analysis is in the design notes,
Load-step attempts and why 60 mV is out of reach. Ideal reducers with 3 ns and 1 ns lags in the
same loop still leave 95 mV of undershoot and 80 mV of overshoot at ff_hot on the schematic core
(design notes, Ideal bound of the reducers).
