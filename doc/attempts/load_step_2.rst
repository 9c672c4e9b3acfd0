Load-step attempt 2: expansive split devices with load sense
============================================================

The split devices of attempt 1 stay, and the linear mirrors are replaced by an expansive
transfer, so the slope loop stays weak in small signal. About 2 pF couples VOUT into a flipped
voltage follower, a copy of the follower's device gives the same current on a second branch, a
fixed NB-derived current is subtracted, and the rest feeds an expansive mirror. The mirror is an
lvt diode driving a standard-threshold output, whose gain rises about twenty times as the diode
leaves weak inversion. The undershoot side sinks OUT through an extra REF-side device, and the
overshoot side pushes OUT through a PMOS mirror with an hvt output.

.. list-table::
   :header-rows: 1

   * - Step
     - Circuit
   * - 2a
     - the expansive transfer alone, no load sense; run again with a cascode on the follower copy
   * - 2b
     - as 2a with the copy cascode, a replica of the pass device at 1/1000 with its gate on OUT
       that senses the load, and keep-alive clamps on the mirror diodes

Runs
----

Each step was run on the schematic with ``signoff sim signoff/huldo.toml load_step --corner C``
on 2026-12-24, at tt only for 2a and at tt, ss_cold and ff_hot for 2b. Both were edits of the
reducer cells in working copies that were not kept. No commit holds 2a or 2b, so their figures
cannot be made again from the repository. The committed reducers that followed are attempt 3
(commit 5d55244), which keeps everything of 2b.

.. list-table::
   :header-rows: 1

   * - Step
     - Undershoot (tt / ss_cold / ff_hot)
     - Overshoot (tt / ss_cold / ff_hot)
     - Result
   * - 2a
     - 1036 mV at tt, 331 mV with the copy cascode
     - 1036 mV at tt, 474 mV with the copy cascode
     - oscillates at 25 to 30 MHz, VOUT swings 0.9 to 1.5 V at 10 mA; ss_cold and ff_hot not run
   * - 2b
     - 140 / 127 / 156 mV
     - 165 / 142 / 191 mV
     - settles within 0.95 us, and all 20 mismatch samples settle

What happened
-------------

In 2a the slope loop still oscillated at full load. Copies of the load-step deck with an ideal
slope current into OUT showed that a first-order lag of even 60 ns is harmless, but that a second
pole of 1 ns or more makes a 60 pF slope loop oscillate at 10 mA. The follower on its 2 pF
coupling capacitor is such a pole pair near 30 to 50 MHz. The copy of the follower device also
ran 24 % above the original without a cascode, because its drain sat at 0.15 V against 1.2 V,
which lifted the expansive mirror's rest current to several microamps.

2b kept the copy cascode and added the load sense, so the boost is weakest at full load, where the
slope loop is strongest. With the subtraction equal to the rest current, mismatch left some mirror
diodes carrying up to 1 uA and moved the idle output by up to 22 mV. The subtraction was therefore
set 12 % above the rest current, with a keep-alive follower supplying the excess and holding the
diode near 30 nA, so the diode never starts from cut-off. The result was the first stable cut
with its own path to OUT, with less undershoot than any earlier step at every corner, but still
156 mV at ff_hot. The
overshoot side gave almost nothing, because any threshold low enough to act made the 10 mA loop
ring.

The analysis behind these figures is in the design notes, Split-device reducers with an
expansive transfer, and Load-step attempts and why 60 mV is out of reach.
