Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan by hand and reported the faults below, each with its failing
case. A second review of the plan added three more cases (R1 to R3). The table gives our fix
and the test or run that covers each one, with its result on the schematic netlists. Runs named
``signoff run`` are the whole sign-off run of signoff/huldo.toml on 2026-12-24; the others are
``signoff sim signoff/huldo.toml BENCH --corner C`` runs made the same day (``make review-runs``
and ``make review-mismatch``), outside CI.
Findings 22 to 28 come from a later review of the regulator with its core drawn, its loop model,
logic, flow and datasheet, and findings 29 to 34 from a review of the revised reducer plan; each
of those rows names its own run.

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
     - Current-mode reducers: a 2 pF MIM coupling capacitor into a biased flipped voltage
       follower, a fixed rest subtraction and an expansive mirror into the tail of a split input
       device with its own path to OUT (finding 12).
     - ``reducer`` at ff_hot: undershoot side 0.02 uA at 5 ns, 0.02 uA at 10 ns, 55.3 uA at
       20 ns into the ramp, 67.8 uA at its peak; overshoot side at most 0.2 uA. Open, listed
       (reducer_boost_5ns).
   * - 2
     - The undershoot budget is spent before the boost acts: 60 mV are gone 19 ns into an
       uncorrected ramp.
     - serious
     - Slope trigger, Miller capacitor cut to about 7.4 pF; the target of 300 uA within 5 ns
       is not reached.
     - ``load_step`` in ``signoff run``: undershoot 108 to 149 mV, overshoot 143 to 191 mV
       against 60 mV, after three recorded attempts. Open, listed.
   * - 3
     - PSRR at 100 kHz about 6.5 dB short with a 0.9 MHz crossover.
     - serious
     - Pair 80/4 in weak inversion, tail 15 uA, Miller capacitor 7.4 pF with a 10.7 kOhm
       nulling resistor; divider at 77 uA.
     - ``psrr`` in ``signoff run``: 26.0 dB worst (ff_hot, 1.6 V), all nine points met;
       ``loop``: no-load margin 59.0 degrees worst (ff_hot); ``iq`` 108.6 uA at tt. At the
       crossings PSRR falls to 23.88 dB in the review run of 2ffcc54 (listed, see the crossings table).
   * - 4
     - Trim range near 2 sigma of the offset.
     - serious
     - Pair 80/4 and load 160/2 (smaller offset), 31 units of about 48 nA from PB, which the
       bias takes from the tail's reference.
     - ``untrimmed`` mismatch in ``signoff run``: 3.0 to 5.4 mV at code 16; 200-sample run in
       the mismatch record below.
   * - 5
     - Divider ratio mismatch over budget with narrow units.
     - serious
     - Four res_high_po_5p73 units of 5.73 x 68 um (390 um2) with dummies; since drawn as two
       33.36 um halves each in a common centroid, judged by the divider's own ratio row
       (signoff/divider.toml, -0.090 to +0.068 % worst of 20 samples in the CI run of 7829f4a).
     - ``output_error_mismatch`` in ``signoff run``: 4.7 mV worst of 20 samples at tt. At
       ff_hot, outside any row, 20 samples give up to 7.1 mV (listed).
   * - 6
     - FB switches nearly off at ss, -40 C, 1.6 V.
     - serious
     - fbswitch of nfet_01v8_lvt 5/0.15 with a pfet_01v8_lvt 8/0.35 partner.
     - ``fbswitch`` at ss_cold: 3.09 kOhm (at most 5 kOhm). ``noise`` at ss_cold 8.5 uVrms.
   * - 7
     - Reducers boosting the output ramp after HOLD drops, and a recalibration after a short
       EN gap.
     - serious
     - BOOST_EN holds both reducers off until READY; a switch in each reducer's output
       isolates OUT.
     - ``startup_gap`` at tt (EN low for 0.5 us at 22 us): code 15 and 3.27 mV, as from a
       clean start (``make review-runs``). ``settle`` row: 0.95 us worst.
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
     - ``reducer`` at ff_hot: 0.02 uA into OUT at rest, no boost at 5 ns, 55.3 uA at 20 ns;
       the reducers draw 10.2 and 6.7 uA of supply at rest. Still open, listed
       (reducer_boost_5ns).
   * - R2
     - No row fails a load step that keeps ringing in the boosted state.
     - serious
     - A project row ``settle``: time after each load edge until VOUT stays within 6 mV of the
       level that follows, at most 2 us at every corner; a ring that lasts the window gives
       the window's length.
     - ``settle`` in ``signoff run``: 0.81 to 0.95 us, and 0.66 to 0.96 us over 20 samples.
       With the first reducers the typical corner rang for the whole 6 us window, which the row
       fails.
   * - R3
     - A power-up with EN already high gets no reset and no calibration.
     - serious
     - The EN row of the port table requires EN low until VIN is within 1.6 to 2.0 V; each
       rising edge then resets and calibrates. No power-on reset is built.
     - The benches start with EN low. The logic's d_cosim wrapper applies one reset at time
       zero only so that Icarus's unknown start state is defined; it is not a power-on reset.

   * - 12
     - Boosting the common tail destabilises the loop: with 50 uA more in the tail the 10 mA
       margin is 4 degrees, and half of a tail pulse pulls OUT the wrong way before the mirror
       follows, so the first reducers had to be cut to nothing.
     - serious
     - Split input devices: the undershoot boost is the tail of an extra REF-side device with
       its drain on OUT; the overshoot boost reaches OUT through a PMOS mirror of its own. The
       main pair's tail and gain are untouched. Three recorded attempts (design notes,
       load-step attempts): a linear slope path oscillates at 10 mA, an expansive one fires in
       bursts.
     - ``load_step`` in ``signoff run``: 108 to 149 mV of undershoot and 143 to 191 mV of
       overshoot, open and listed with the analysis. ``make review-margins``: the slope loop,
       broken at the coupling capacitors, stays 11.5 dB or more below unity at 0, 1 and 10 mA
       at every corner. The main loop with the reducers held at peak is not recorded (listed).
   * - 13
     - Nothing proves the boosted loop stable: a regulator stuck near VIN or ringing through the
       window could still print a small spike.
     - serious
     - Every operating-point bench (load_step, loop, psrr, noise) prints no figure unless VOUT is
       within 12 mV of 1.2 V before its stimulus. Project rows count VOUT extrema beyond 6 mV
       after each edge (at most 2) and the steady ripple (at most 2 mV), at every corner and
       over 20 samples.
     - Known-answer cases in ``tests/run_tests.py`` (load_step_stuck_high, load_step_low_at_full,
       loop_not_regulating, psrr_not_regulating, noise_not_regulating). ``signoff run``: ripple
       0 to 0.001 mV (met); extrema 4 to 7 at the corners and 4 to 5 over 20 samples at tt against 2
       (open, listed).
   * - 14
     - A recorded reducer figure was stale and ``make review-runs`` failed in a fresh clone.
     - moderate
     - ``make`` builds every cell's netlist, the reducer bench was rewritten for the new ports
       with its own measurement block and tests, and every figure here names its run.
     - ``make review-runs`` in a fresh clone on 2026-12-24 (results in rows 1, 7, 9 and R1).
   * - 15
     - Thin margins at the worst corner: output error 4.94 of 6 mV, PSRR 26.1 of 25 dB, phase
       margin 58.7 of 50 degrees.
     - moderate
     - Watched through the reducer change; the main pair, mirror and compensation are
       unchanged. The margins of every row are in the README.
     - ``signoff run``: output error 5.11 mV at ff_hot (0.89 mV of margin), PSRR 26.0 dB
       (1.0 dB), phase margin 59.0 degrees (9.0 degrees). At ff_hot 20 mismatch samples reach
       7.1 mV, outside any row; with the self-cascode pair (finding 21) they give 1.57 to
       3.58 mV on the extracted core (design notes, amplifier gain).
   * - 16
     - The comparator's margin at the coldest corner rested on an unrun figure.
     - moderate
     - The comparator bench takes its input level from a replica of the amplifier at balance,
       so it tracks process, supply and temperature; project rows hold the decision within the
       250 ns strobe with no wrong decision.
     - ``comparator`` in ``signoff run``: 186.5 ns at ss_cold at 0.454 V (the start-up run's
       DIODE sits at 0.4545 V), 0.58 ns at tt, 0.36 ns at ff_hot. Note that 10 mV lower the
       decision takes 249 ns (scratch copy), so the margin in level is thin.
   * - 17
     - Layout: the extracted core moves the regulator's rows (review of the drawn core).
     - moderate
     - Every regulator bench now simulates the extracted core (signoff/huldo.toml, layout key).
       The trimmed error at ff_hot is the thin one; the amplifier's DC gain, which sets it, is
       43.5 to 44.5 dB against the 46 dB budget here; the self-cascode pair of finding 21
       later met the core_gain row and brought the error at ff_hot to 2.49 mV.
     - ``signoff run`` in the CI run of commit c025062 (2026-12-24) on the extracted core: output error 5.96 mV at ff_hot
       (0.04 mV of margin, 5.11 on the schematic), PSRR 25.86 dB, phase margin 56.7 degrees,
       undershoot 175.5 mV and overshoot 202.0 mV (both pending). README gives every row.
   * - 18
     - Layout: matching of the input pair, the mirror and the trim DAC.
     - serious
     - Pair and mirror are one row each, ABBA four times with a dummy at each end, one device a
       finger with the schematic's finger width; the DAC's 32 units are a 4 x 8 array with each
       bit point-symmetric about the centre and a dummy at each row end. Each row has its own
       guard ring.
     - LVS matched in ``signoff run signoff/huldo_core.toml`` (CI run of commit c025062); the planted fault
       (one pair finger drawn on the other side) fails LVS there. Mismatch of the drawn
       arrangement is not simulated: the kit's mismatch model has no gradient, so the
       output_error_mismatch row (4.65 mV) draws the same random mismatch as the schematic.
   * - 19
     - Layout: symmetry of OUT and DIODE.
     - moderate
     - OUT and DIODE run as tracks in the same channels above the pair, the mirror and the DAC
       switches; OUT also reaches both reducers.
     - Wire capacitance summed per net from the extracted netlist (build/extracted/huldo_core.spice,
       by a one-off script in the session, not committed): OUT 180.8 fF, DIODE 178.4 fF, FB
       57.1 fF, REF 94.6 fF, TAIL 80.2 fF. The core bench's gain on the extracted core equals the
       schematic's within 0.01 dB at tt and ss_cold.
   * - 20
     - Layout: coupling from the reducers into the pair.
     - moderate
     - The reducers stand in their own rows above the DAC, at least 60 um from the pair, and
       their capacitors in the top rows. FB has no coupling to any reducer net.
     - Same summation: the largest couplings to a pair net are REF to the undershoot reducer's
       DUMP node 6.9 fF, REF to BOOST_EN 5.9 fF and OUT to BOOST_EN 5.2 fF; none of FB.
       The effect of a BOOST_EN edge on REF through 5.9 fF was not simulated on its own; the
       start-up row, which contains that edge, is met on the extracted core.
   * - 21
     - Self-cascode input pair (review of the change that met the gain row): the 46 dB of the
       DC error budget holds only near the 1 mA point that the core_gain row measures.
     - moderate
     - The core_gain row (at 1 mA) is met and left as locked. The budget's wider reach, 0 to
       10 mA and the calibration point, is listed in signoff/pending (gain_across_load) with
       these figures; the comments now say "at the 1 mA point". The reviewer also found the
       lower device at 2.5 Ut (not in triode) and the top devices weighing 0.22 in the offset
       (0.74 for the lower ones), which the trim removes.
     - A reviewer's scratch copies of the core bench on the extracted core at ss_cold: 48.2 dB
       at 0.1 mA, 46.0 at 3 mA, 43.7 at 10 mA, 37.1 where OUT meets DIODE, giving 2.48 mV of
       no-load finite-gain error against its 2 mV share (the old pair, on the schematic: 43.6 dB
       at 1 mA, 41.4 at 10 mA, 3.57 mV). ``signoff sim`` at ss_cold: start-up error 2.55 mV,
       1.58 to 3.33 mV over 20 samples; loop margin 56.5 / 103.8 degrees; noise 8.09 uVrms;
       PSRR 26.80 dB. The loop bench drives FB from an ideal source, so the divider's 2.9 kOhm
       into the larger FB capacitance is not in the margin; not measured.
   * - 22
     - The undershoot and overshoot rows cannot reach 60 mV in this architecture: ideal reducers
       with a 3 ns lag and a 1 ns second pole reach at best about 95 mV undershoot and 80 mV
       overshoot at ff_hot, and every setting under 60 mV there fires in bursts.
     - serious
     - Both rows carry three recorded attempts (doc/attempts) and stay printed as unmet; the
       reducers were rebuilt toward the bound's transfer, aiming at 120 mV on both edges.
     - ``make review-bound`` (design notes, Ideal bound of the reducers): 83.3 / 65.4 / 95.2 mV
       undershoot and 68.9 / 55.2 / 79.5 mV overshoot (tt / ss_cold / ff_hot); with a 2 ns second
       pole it bursts. Present cut, extracted, CI run of 2ffcc54: 162 / 125 / 185 and
       125 / 116 / 142 mV (attempt 6). Open, listed.
   * - 23
     - The overshoot reducer gave under 0.2 uA, because its threshold rose with the load, and the
       undershoot reducer's boost was dumped at 0.4 mA.
     - serious
     - The overshoot push is divided by the load through a steering pair whose dump device has
       its gate on the pass gate, half point near 0.4 mA (attempts 4 to 6). The undershoot side
       with a 3 mA knee (attempt 5) oscillated at a steady 1 mA and was not kept.
     - ``load_step`` on the extracted core: overshoot 184 / 156 / 210 mV before, 125 / 116 /
       142 mV in the CI run of 2ffcc54. The undershoot knee stays at 0.4 mA. Partly fixed.
   * - 24
     - The model's noise agreement was circular: the fit integrated its own fit of the transistor
       regulator's density and printed it as the model's (9.2493 uVrms from the transistor file
       alone at tt), and the model was never simulated for noise.
     - serious
     - The amplifier's input noise is fitted from a bench of the core alone (FB to OUT, OUT
       loaded by the tgate, pullup, comparator and pass gate); the model adds the divider's and
       the run switch's thermal noise and runs its own .noise at 10 mA.
     - Model bench in the CI run of 101f671: 9.34 / 9.39, 8.18 / 8.09 and 10.68 / 10.76 uVrms, model against transistors, at tt / ss_cold /
       ff_hot. Met.
   * - 25
     - The readout frame was the load step repeated: frame droop 135.445 mV against the model
       step's 135.415 mV at tt.
     - moderate
     - A frame of 32 lines of seeded reset and signal phases, 1 to 2 us long and 2 to 10 mA each,
       from and back to no load, read against the model's own load line (model/frame.py); a
       ripple row on the blanking.
     - frame_droop, frame_settle and frame_ripple in the CI run of 101f671: droop 140.7 / 112.7 / 165.2 mV (first edge
       from no load; 22.2 / 17.1 / 27.5 mV between lines), settling 0.84 / 0.75 / 0.89 us, ripple
       0 mV. The droop stays listed with the undershoot row's attempts.
   * - 26
     - The start-up bench started from a regulated rail: d_cosim's outputs are low at the DC point,
       so the loop was closed before EN rose.
     - moderate
     - HOLD crosses the d_cosim boundary inverted, so the logic's reset state holds the pass gate
       at VIN from the DC point; the rail starts at 0 V. A second bench ramps VIN from 0 in 10 us
       with EN tied to VIN. It starts in reset only because the logic model does, so a power-on
       reset is listed (power_on_reset).
     - startup, startup_late, startup_gap and startup_ramp at every corner in the CI run of 101f671: READY
       at 17.5 us after EN, and 21.5 / 23.0 / 22.5 us after the ramp starts, output error at most 3.72 mV.
       Met.
   * - 27
     - Figures in the documents did not match the run they named (model agreement 16.1522 % and
       frame droop 135.445 mV in CI against 16.38 % and 135.1 mV in the README).
     - moderate
     - The README, datasheet, plots and results table are regenerated from one CI run, named in
       each; "same values" is written only where two runs' values.csv were compared.
     - The CI run of 101f671, and the CI run of the commit that adds the documents, whose values.csv was
       compared with it.
   * - 28
     - Model details: fit.figures accepted nan and inf; the model's amplifier sank its current into
       VIN; nothing compared the model's loop with the transistors'; the logic bench's amplifier had
       46 dB where the core has 37 dB at the calibration point at ss_cold; the gain margin was not
       printed.
     - minor
     - nan and inf refused; the sink goes into VSS; the model bench prints the model's and the
       transistors' phase and gain margins at 0 and 10 mA from their own .ac runs; the logic bench
       runs every sequence at 37.1, 46 and 52.6 dB; the loop bench prints the gain margin, and it
       now measures by double injection (doc/design_notes.rst, Loop gain by double injection).
     - Known-answer tests (model_figures_finite, model_sink, model_loop_margins, loop_three_poles,
       loop_double_injection); logic bench 0 failures in 77,070 checks over 1,509 calibrations; loop bench in the CI run of 101f671: gain margin 15.2 / 11.4 / 17.3 dB at no load and 10.7 / 9.2 / 13.1 dB at 10 mA.
   * - 29
     - Rest-current mismatch could close the reducers' dead zone and put a standing current
       into OUT, where 1 uA moves VOUT by about 10 mV.
     - serious
     - The overshoot side subtracts 1.5 times its copy's rest current, an lvt diode held at
       30 nA drives its output, and its dump device is a ninth of the steering device. At no load
       and 85 C the dump device's leak still pulled the steering node 15 mV under OUT, which cost
       2.6 mV of output error at ff_hot; a leak source equal to it (M24) halves that. New rows
       boost_shift and boost_shift_mismatch.
     - CI run of 2ffcc54: ``boost_shift`` 0.05 / 0.02 / 0.24 mV at tt / ss_cold / ff_hot and at
       most 0.35 mV over 20 samples at tt, against 1 mV; output error at ff_hot 3.72 mV (2.49 mV
       before the rebuild). Met; the extra error is listed under reducer_rest_budget.
   * - 30
     - The bound's lags do not fit the rest current: a follower on the coupling capacitor at a
       few microamperes gives 10 to 15 ns, not 3 ns and 1 ns.
     - serious
     - The bound was rerun with 4 + 2 ns and 6 + 2 ns; both burst at 10 mA and oscillate at 1
       and 3 mA at ss_cold, so the aim above 95 mV at ff_hot comes from the built lags.
     - ``make review-bound BOUND_AT=...`` (design notes). The present cut draws about 15 uA at
       rest in its reducers against the 10 uA budget, listed (reducer_rest_budget).
   * - 31
     - Partial load steps could burst unseen.
     - serious
     - Load steps to 1 and 3 mA with extrema and ripple rows at every corner.
     - ``load_step_1ma``, ``load_step_3ma`` in the CI run of 2ffcc54: ripple under 0.002 mV
       (met); extrema 8 / 9 / 24 and 7 / 11 / 12 (missed, listed). The VSS-referred undershoot side of attempt 5 failed
       ripple_1ma at ss_cold (120 mV at 11 MHz) and was dropped.
   * - 32
     - Calibrating with the reducers on would calibrate the wrong state.
     - serious
     - Both reducers stay off until READY through BOOST_EN; no adaptive tail.
     - ``startup`` at every corner (CI run of 2ffcc54): READY and VOUT within 1 % at 17.5 us.
       Met.
   * - 33
     - The undershoot input is held from VIN, so a line step reads as a load step.
     - moderate
     - A line-step bench with the reducers enabled and disabled. The VSS-referred input of
       attempt 5 fixed it (0.013 mV added) but oscillated at 1 mA, so the present cut keeps the
       VIN-held input.
     - ``line_step`` in the CI run of 2ffcc54: the reducers add 1.32 / 3.27 / 0 mV (tt / ss_cold
       / ff_hot) against 1 mV. Open, listed (line_step_added).
   * - 34
     - An adaptive tail would break the DAC's tracking of gm1 and cost gain margin.
     - minor
     - Left out.
     - none needed
   * - 35
     - Current sink, 1 to 2 mA, ss, -40 C, 2.0 V: 16 to 26 degrees; mismatch oscillates.
     - serious
     - Pass device 1200 um, 0.8 pF direct Miller share.
     - ``loop_sink`` rows, CI run of 46f9177: 85.6 degrees; review-loop-mismatch 82.6.

Crossings
---------

``make review-crossings`` ran every block and regulator bench at ss_cold and at the four corners
that review/crossings.toml adds to the sign-off configuration (ss, -40 C, 1.6 V with low passives;
ss, 85 C, 1.6 V; ff, 85 C, 1.6 V; ff, 85 C, 2.0 V with high passives), with the nominal mismatch
draw. It ran no crossing at typical, none with slow transistors at -40 C and 2.0 V and none with
fast transistors at -40 C; the loop alone has since been run at those too (``make review-loads``,
README, Results). The run below is of commit 2ffcc54 on 2026-12-25, the final cut of the
rebuilt reducers (with M24) on the extracted core; it took 2 min 26 s with ``-j 6``. ss_cold
itself is ss, -40 C and 1.6 V. Every block works at each of those corners: the comparator decides
correctly (186.5 ns at worst), the logic in d_cosim raises READY at 18.75 us, calibration ends with
READY at 17.5 us and code 16 at each crossing, and the undershoot reducer gives 45.6 to 53.7 uA
20 ns into the ramp. PSRR misses outside the locked corners at two crossings: ss, 85 C, 1.6 V
(24.55 dB) and ff, 85 C, 2.0 V with high passives (23.88 dB, 24.2 dB on the cut before the
self-cascode pair), so psrr_crossings stays listed. The output error is met at every crossing,
4.59 mV at worst at that last crossing, at no load: the pass device carries the divider's current
with only 0.18 V of gate drive there, so OUT sits near 1.8 V with the amplifier's mirror load in
triode (doc/design_notes.rst, Steering node under OUT at no load and 85 C). The trim cannot see
that share, since it nulls the input offset with the inputs shorted. Before M24 was added, the run
of commit 6aa743c of the lost working history (doc/design_notes.rst, Lost working history) gave
6.10 mV there and the same PSRR.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output error, trimmed / untrimmed
     - iq
     - Undershoot / overshoot
     - Extrema
     - PSRR worst
     - Margin 0 / 10 mA
     - Noise
   * - ss, -40 C, 1.6 V, passives high (ss_cold)
     - 2.55 / 2.55 mV
     - 99.5 uA
     - 125 / 116 mV
     - 9
     - 26.80 dB at 2.0 V
     - 52.4 / 95.2 deg
     - 8.1 uVrms
   * - ss, -40 C, 1.6 V, passives low
     - 2.47 / 2.47 mV
     - 122.8 uA
     - 113 / 117 mV
     - 9
     - 28.64 dB at 2.0 V
     - 47.7 / 97.8 deg (missed)
     - 8.0 uVrms
   * - ss, 85 C, 1.6 V, passives high
     - 2.08 / 2.08 mV
     - 96.4 uA
     - 214 / 162 mV
     - 11
     - 24.55 dB at 1.6 V (missed)
     - 53.9 / 108.0 deg
     - 11.0 uVrms
   * - ff, 85 C, 1.6 V, passives low
     - 2.22 / 2.22 mV
     - 118.3 uA
     - 181 / 147 mV
     - 9
     - 25.65 dB at 1.6 V
     - 50.7 / 100.6 deg
     - 10.8 uVrms
   * - ff, 85 C, 2.0 V, passives high
     - 4.59 / 4.59 mV
     - 97.3 uA
     - 206 / 144 mV
     - 13
     - 23.88 dB at 1.6 V (missed)
     - 59.6 / 111.6 deg
     - 10.9 uVrms

The margin column is from ``signoff sim review/crossings.toml loop`` at commit c764cfb, after the
loop bench moved to double injection (doc/design_notes.rst, Loop gain by double injection); the
other columns are from the run of 2ffcc54, whose circuit is the same. With the corrected
measurement the no-load margin misses the phase_margin row's 50 degrees at ss, -40 C, 1.6 V with
low passives (47.7 degrees), which signoff/pending lists as pm_crossings.

The quiescent current row holds at typical only, as the specification gives it, so signoff's
"missed" for iq at one crossing is not a miss of the row; with low passives the divider draws more,
which is why iq reaches 122.8 uA at ss, -40 C. The Miller
capacitor and nulling resistor were not retuned for PSRR on this cut.

Mismatch record
---------------

``make review-mismatch`` runs 200 mismatch samples at tt of the untrimmed and start-up benches (the
sign-off run uses 20). For the present cut only the untrimmed half was rerun, with
``signoff sim signoff/huldo.toml untrimmed --corner tt --samples 200`` on 2026-12-24. The start-up
half takes about an hour and was last run on the first cut, whose amplifier, trim DAC and
calibration are unchanged but whose reducers were the old ones; those rows are marked.

.. list-table::
   :header-rows: 1

   * - Figure
     - 200 samples at tt
   * - Output error before trim, code 16 (present cut)
     - 1.50 to 6.33 mV, sigma 0.88 mV
   * - Trim code after calibration (first cut)
     - 13 to 19 (13: 4, 14: 34, 15: 81, 16: 65, 17: 14, 18: 1, 19: 1); no sample at 0 or 31
   * - Output error after trim, 0 and 10 mA (first cut)
     - 1.87 to 4.45 mV, none above 6 mV
   * - Enable to READY and output within 1 % (first cut)
     - 17.5 to 18.0 us

Most of the trimmed error is not offset but the amplifier's finite gain: calibration nulls the
offset where OUT equals DIODE, near the 10 mA gate voltage, and at no load OUT sits about
0.5 V higher (1.29 V against 0.78 V at tt). The nominal error is 3.2 mV at tt, almost all of it
at no load.
