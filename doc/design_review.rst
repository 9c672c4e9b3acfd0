Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan by hand and reported the faults below, each with its failing
case. A second review of the plan added three more cases (R1 to R3). The table gives our fix
and the test or run that covers each one, with its result on the schematic netlists. Runs named
``signoff run`` are the whole sign-off run of signoff/huldo.toml on 2026-12-24; the others are
``signoff sim signoff/huldo.toml BENCH --corner C`` runs made the same day (``make review-runs``
and ``make review-mismatch``), outside CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result now
   * - 1
     - A voltage-mode RC differentiator can raise the boost device's current only by
       exp(dV/nUt), a few times for tens of mV.
     - serious
     - Current-mode reducers: a MIM coupling capacitor into a low-impedance input (a biased
       flipped voltage follower), mirrored into TAIL, with the rest current taken by a slow
       servo diode.
     - ``reducer`` at ff_hot: 0 uA at 5 ns, -7 uA at 10 ns, 454 uA at 20 ns into the ramp
       (overshoot side 0, -4 and 521 uA). Open: the coupling had to shrink to 0.08 pF to keep
       the loop stable (design notes, spike reducers).
   * - 2
     - The undershoot budget is spent before the boost acts: 60 mV are gone 19 ns into an
       uncorrected ramp.
     - serious
     - Slope trigger, Miller capacitor cut to about 7.4 pF; the target of 300 uA within 5 ns
       is not reached.
     - ``load_step`` in ``signoff run``: undershoot 202 to 264 mV, overshoot 144 to 197 mV
       against 60 mV. Open, listed.
   * - 3
     - PSRR at 100 kHz about 6.5 dB short with a 0.9 MHz crossover.
     - serious
     - Pair 80/4 in weak inversion, tail 15 uA, Miller capacitor 7.4 pF with a 10.7 kOhm
       nulling resistor; divider at 77 uA.
     - ``psrr`` in ``signoff run``: 26.1 dB worst (ff_hot, 1.6 V), all nine points met;
       ``loop``: no-load margin 58.7 degrees worst (ff_hot); ``iq`` 107 uA at tt.
   * - 4
     - Trim range near 2 sigma of the offset.
     - serious
     - Pair 80/4 and load 160/2 (smaller offset), 31 units of about 48 nA from PB, which the
       bias takes from the tail's reference.
     - ``untrimmed`` mismatch in ``signoff run``: 3.2 to 5.4 mV at code 16; 200-sample run in
       the mismatch record below.
   * - 5
     - Divider ratio mismatch over budget with narrow units.
     - serious
     - Four res_high_po_5p73 units of 5.73 x 68 um (390 um2) with dummies.
     - ``output_error_mismatch`` in ``signoff run``: 4.2 mV worst of 20 samples.
   * - 6
     - FB switches nearly off at ss, -40 C, 1.6 V.
     - serious
     - fbswitch of nfet_01v8_lvt 5/0.15 with a pfet_01v8_lvt 8/0.35 partner.
     - ``fbswitch`` at ss_cold: 3.09 kOhm (at most 5 kOhm). ``noise`` at ss_cold 8.5 uVrms.
   * - 7
     - Reducers boosting the output ramp after HOLD drops, and a recalibration after a short
       EN gap.
     - serious
     - BOOST_EN holds both reducers off until READY; a series switch in each reducer isolates
       TAIL.
     - ``startup_gap`` at tt (EN low for 0.5 us at 22 us): code 15 and 3.19 mV, as from a
       clean start. ``settle`` row: 0.94 us worst.
   * - 8
     - One clock cycle per trial does not let OUT settle.
     - moderate
     - Four cycles per trial (three to settle, one to compare); 18 us to READY.
     - ``startup`` in ``signoff run``: READY 17.5 us after EN at every corner and the error
       met. The code has not yet been compared with the best static code in any run.
   * - 9
     - t_ready spoiled by the later load step.
     - moderate
     - t_ready judged up to the start of the load step.
     - ``startup_late`` at tt (step at 35 us): 17.503 us, the same as with the step at 25 us.
   * - 10
     - Two planted faults would not be caught as planned.
     - serious
     - Layout fault moved to the wiring of one pair finger; model fault to a block both views
       share.
     - Not built yet (listed): the layout, the model and their faults.
   * - 11
     - The untrimmed mismatch row had no bench.
     - moderate
     - Mapped to the ``untrimmed`` bench.
     - The row runs in ``signoff run`` (20 samples).
   * - R1
     - The reducers' unbiased diodes never turn on, so the tail gets no boost.
     - serious
     - Biased input stage (flipped voltage follower at about 3 uA), rest current cancelled
       before TAIL by a servo, the reducers' 8.9 uA added to the quiescent current.
     - ``reducer`` at ff_hot: 0.58 uA into TAIL at rest, no boost at 5 ns, 454 uA at 20 ns.
       Still open, listed (reducer_boost_5ns).
   * - R2
     - No row fails a load step that keeps ringing in the boosted state.
     - serious
     - A project row ``settle``: time after each load edge until VOUT stays within 6 mV of the
       level that follows, at most 2 us at every corner; a ring that lasts the window gives
       the window's length.
     - ``settle`` in ``signoff run``: 0.81 to 0.94 us. With the first reducers the
       typical corner rang for the whole 6 us window, which the row fails.
   * - R3
     - A power-up with EN already high gets no reset and no calibration.
     - serious
     - The EN row of the port table requires EN low until VIN is within 1.6 to 2.0 V; each
       rising edge then resets and calibrates. No power-on reset is built.
     - The benches start with EN low. The logic's d_cosim wrapper applies one reset at time
       zero only so that Icarus's unknown start state is defined; it is not a power-on reset.

Mismatch record
---------------

``make review-mismatch`` on 2026-12-24 ran 200 mismatch samples at tt of the untrimmed and
start-up benches (the sign-off run uses 20):

.. list-table::
   :header-rows: 1

   * - Figure
     - 200 samples at tt
   * - Output error before trim, code 16
     - 1.84 to 5.97 mV, sigma 0.80 mV
   * - Trim code after calibration
     - 13 to 19 (13: 4, 14: 34, 15: 81, 16: 65, 17: 14, 18: 1, 19: 1); no sample at 0 or 31
   * - Output error after trim, 0 and 10 mA
     - 1.87 to 4.45 mV, none above 6 mV
   * - Enable to READY and output within 1 %
     - 17.5 to 18.0 us

Most of the trimmed error is not offset but the amplifier's finite gain: calibration nulls the
offset where OUT equals DIODE, near the 10 mA gate voltage, and at no load OUT sits about
0.5 V higher (1.29 V against 0.78 V at tt). The nominal error is 3.2 mV at tt, almost all of it
at no load.
