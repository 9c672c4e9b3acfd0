Design notes
============

Each entry is a failure met while building HULDO, with its cause and the fix.

Kit model bins
--------------

ngspice stopped with ``Vsat ... is not positive`` (or ``Pclm ... is not positive``) on a
trim DAC group of pfet_01v8 drawn as W=4, L=4, nf=4. ngspice picks the kit's bin by the
instance's total width but evaluates it per finger, and the bin for 3 to 5 um of total width
gives negative parameters for 1 um fingers. Such a group is drawn as two instances of W=2
(nf=2). The same scan showed that an instance cannot be wider than about 1000 um, so the
2400 um pass device is three instances of 800 um.

Amplifier gain too low for the trimmed error
--------------------------------------------

The first amplifier (pair 40/1, load 160/0.5) had a DC gain of 35 dB. Calibration nulls the
offset where OUT equals DIODE, which is near the 10 mA gate voltage, so at no load OUT sits
about 0.35 V away and the output moved 7.5 mV between 0 and 10 mA at typical. Longer devices
raise the output resistance without costing headroom in weak inversion: the pair is now 80/4
and the load 160/2, for about 43 dB, and the load regulation at typical fell to 2.7 mV.

Crossover below plan
--------------------

With the 40/1 pair the crossover was 0.9 MHz instead of 1.9 MHz, because the pair ran in
moderate inversion with gm near 75 uS. Doubling W/L to 20 brought gm back towards weak
inversion. Supply rejection at 100 kHz was still 24 dB at every corner, so the tail went from
10 to 15 uA and the Miller capacitor to about 7.4 pF. The no-load phase margin was then kept
above 55 degrees by a larger nulling resistor (about 10.7 kOhm), which moves the zero down to
about 2 MHz.

Dead operating point under a current-source load
------------------------------------------------

At ss, -40 C, the AC benches converged to VOUT = -12 V with the pass device off: an ideal
10 mA current source admits that second solution, and ``.nodeset`` did not steer ngspice
away from it. The AC and noise benches now load VOUT with a resistor that draws the same
current at 1.2 V. The transient benches keep current sources, since they start from no load.

Parameter named like a function
-------------------------------

A sweep parameter called ``ln`` made every kit device fail to evaluate, because ngspice reads
it as the natural logarithm. Parameter names in benches avoid function names.

Spike reducers set the loop ringing
-----------------------------------

The first reducers coupled VOUT through 9.8 pF into a biased flipped-voltage-follower input and
mirrored the slope current about 40 times (64 for the overshoot side) into TAIL. On the block
bench they gave 250 to 400 uA 10 ns into the edge. In the regulator every corner broke into a
20 to 50 MHz relaxation oscillation after a load edge, with more than 1 V of undershoot. Two
things combine. A tail boost reaches the gate before the mirror load can follow, so every boost
first pulls the pass gate down, whatever the direction of the edge; for a rising VOUT that is
positive feedback. And the reducer's rest-current servo leaves a fast diode that is off at rest,
so a boost grows until DIODE reaches the rail, which makes the reducer act like a comparator on
the slope; the ringing it causes then retriggers it. For this cut both output ratios are 3.6 and the coupling capacitor is 0.08 pF. With 0.2 pF
the three corners settled but 3 of 20 mismatch samples at typical rang after the start-up
bench's load step (up to 145 mV of error), 0.3 pF with a ratio of 7 already rings at ss,
-40 C, and a stronger overshoot reducer that brought the overshoot to 17 mV at typical made the
undershoot edge oscillate. At 0.08 pF the reducers take only 3 to 7 percent off the undershoot
and nothing off the overshoot, so both rows stay open. A boost that helps both
edges needs the pair to be steered before the tail grows, or a mirror fast enough to follow it.

Bias unit assumed twice
-----------------------

The reducers were sized against an NB diode of W=4 L=2, while the bias block's diode is W=8 L=2,
so every NB sink in them ran at half its current and the follower was slower than designed. The
NB devices in both reducers were doubled in width to match the real diode.

Comparator output latch
-----------------------

A NAND set-reset latch straight on the StrongARM outputs loaded them unequally according to the
held state, and at ff, 85 C all three 1 mV decisions of the bench came out wrong. Inverters now
buffer both outputs into a NOR latch, and the bench caps the time step at 0.1 ns, since a 0.5 ns
step gave two false errors at ff, 85 C and 1.6 V.

Isolation gate leaking into OUT
-------------------------------

A single lvt transmission gate with the pass gate held at VIN sits at Vsg = 0 and leaked about
0.9 uA into OUT at ff, 85 C, which calibration reads as offset and which is beyond the DAC
range. The tgate is now two gates in series with the middle node clamped low while open
(4 pA into OUT).

Pass device leakage at ff, 85 C
-------------------------------

With its gate held at VIN the 2400 um pass device leaks 114 uA at ff, 85 C, 2.0 V and VOUT = 0,
more than the divider draws, which we first listed as open. The leak is mostly drain-induced, so
what matters is the leak at the working VOUT. The leakage bench holds VOUT at 1.2 V and gives
6.6 uA at ff_hot, 7.6 % of the 86.6 uA the divider draws there, and the row pass_leakage holds it
under half the divider current at every corner. The gate keeps its range at no load.

Logic starting unknown in d_cosim
---------------------------------

Icarus starts every register unknown, and the logic's reset needs a falling edge of EN. With
EN high from time zero every output stayed unknown, which the dac_bridge turns into mid-supply.
The d_cosim wrapper now drives EN high and then low over the first two picoseconds before it
follows its input. This only defines the simulator's start state; the chip itself relies on EN
being low while VIN comes up, as the port table requires.

Reducer input follower ringing
------------------------------

The flipped voltage follower that holds the reducer input rang at about 90 MHz on the coupling
capacitor until its common-gate bias was decoupled with 0.2 pF. A later run gave a boost of 50
to 170 uA about 0.4 us after an edge, because the follower cut off when VOUT moved the wrong way
and the servo's hold node drifted. A sense copy of the follower device now opens the servo's
resistor while the follower is cut off.

Measures spread over several analyses
-------------------------------------

The switch bench takes its figures from three operating points, a DC sweep, an AC point and a
transient. Each analysis opens a new plot, and a vector made with ``let`` in one plot is not
seen from the next, so its measurement block could not simply follow the last analysis. The
bench now stores each plot's name (``set switch_plot = $curplot``) next to the vectors it names,
and the block visits the plots with ``setplot``. A missing name stops with an error, which the
test of a deck that forgets one relies on.

Comparator input level during calibration
-----------------------------------------

The comparator bench first held its inputs at 0.5 + 1.75 (VIN - 1.6) V, a straight line through
the levels the plan guessed. A start-up run that saved DIODE showed the real level lower at every
corner, and it barely moves during the search (by at most 0.5 mV over the five trials):

.. list-table::
   :header-rows: 1

   * - Corner
     - DIODE in the start-up bench
     - Replica in the comparator bench
     - Old bench level
   * - tt, 1.8 V, 27 C
     - 0.785 V
     - 0.784 V
     - 0.85 V
   * - ss, 1.6 V, -40 C
     - 0.455 V
     - 0.454 V
     - 0.50 V
   * - ff, 2.0 V, 85 C
     - 1.099 V
     - 1.098 V
     - 1.20 V

The bench now takes its level from a replica of the amplifier at balance (both halves of the
pair and the mirror on one node, the three tail units on NB from the bias cell, and the DAC's
mid-code share from both sides), which tracks the real node within 1 mV. At ss, -40 C the
decision on 1 mV takes 187 ns, against the 250 ns strobe and the plan's 200 ns. The input pair
is in weak inversion there, so the time grows steeply as the level falls: with both inputs
10 mV lower it takes 249 ns, 20 mV lower the bench gets one wrong decision, and 30 mV lower
two. The level has about 10 mV of margin, so a larger ss spread, a supply below 1.6 V or a
stronger mirror current would need a faster comparator.

Split-device reducers with an expansive transfer
------------------------------------------------

The reducers now reach OUT on their own. Each couples VOUT through about 2 pF
into a flipped voltage follower, copies the follower's device through a cascode,
subtracts a fixed NB-derived current and feeds the rest into an expansive mirror
(an lvt diode driving a standard-threshold output, whose gain rises about twenty
times as the diode leaves weak inversion). The undershoot side sinks OUT through an
extra REF-side device; the overshoot side pushes OUT through a PMOS mirror with an
hvt output. Four failures shaped this cut.

The first version oscillated after the load step at 25 to 30 MHz with VOUT
swinging 0.9 to 1.5 V at 10 mA (1036 mV in the bench at typical). Copies of the
load-step deck with an ideal slope current into OUT show why: a first-order lag of
even 60 ns is harmless, but any second pole of 1 ns or more in the sensing path
makes a 60 pF slope loop oscillate at 10 mA, because its loop gain there is about
40 dB flat to hundreds of MHz. A follower on a 2 pF capacitor is a second-order
loop near 30 to 50 MHz with little damping, so the slope loop at full load has to
be kept weak. A replica of the pass device at 1/1000 (gate on OUT) now steers the
undershoot boost into a dump device as the load rises, half of it near 0.4 mA.
In the same ideal copies this load-divided gain with 30 ns and 6 ns poles gave 90
to 100 mV of undershoot, which is about what the transistors reach.

A copy of the follower device without a cascode ran 24 % above it (0.15 V against
1.2 V of drain voltage), which lifted the rest current of the expansive mirror to
several microamps. The copy now has a cascode on the follower's own bias.

With the subtraction set equal to the rest current, mismatch left the mirror
diode carrying up to a microamp in some samples, and the idle output moved up to
22 mV. The subtraction is now 12 % larger than the rest current, and a keep-alive
follower supplies the excess, holding the diode near 30 nA from a replica diode, so
the rest point no longer depends on the subtraction and the diode never starts from
cut-off.

The same excess raised the idle output through the REF-side device: the trimmed
error at ff_hot went from 4.94 to 6.13 mV. Running the keep-alive follower at twice
the replica's density halved the diode's rest current and brought it to 5.38 mV.

The overshoot reducer stays weak. Raising its threshold with the load blocked it
for the whole overshoot, whose slope stays near 0.5 V/us, and lowering the
threshold or raising its gain made the 10 mA loop ring. Undershoot and overshoot
remain far above 60 mV.

Load-step attempts and why 60 mV is out of reach
------------------------------------------------

The first cut boosted the main pair's common tail, which pulls OUT the wrong way before the
mirror follows and raises the 10 mA crossover past the mirror pole, so its reducers had to be
cut to 0.08 pF and did almost nothing (241 mV of undershoot at tt). This cut gives each reducer
its own path to OUT. We made three recorded attempts, each run at all three corners with
``signoff sim signoff/huldo.toml load_step --corner C`` on 2026-12-24. Attempt 2c is commit
5d55244 in the history and the last row is the present cut; attempts 1a to 2b were run in working
copies that were not kept, so their figures cannot be made again from this repository.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Undershoot (tt / ss_cold / ff_hot)
     - Overshoot
     - What happened
   * - First cut, for reference
     - 241 / 202 / 264 mV
     - 170 / 144 / 197 mV
     - stable, 4 extrema beyond 6 mV after the falling edge
   * - 1a. Linear split devices: followers with rest current in every stage, about 50 pF
     - 315 / 347 / 285 mV
     - 339 / 332 / 260 mV
     - oscillates after every edge
   * - 1b. As 1a, rest over-subtracted so the output rests off, about 45 pF
     - 202 / 167 / 164 mV
     - 279 / 376 / 238 mV
     - oscillates at 10 mA, about 300 mV peak to peak
   * - 1c. As 1b with floors on the mirror nodes and a 1:1 output, about 5 pF
     - 222 / 202 / 232 mV
     - 145 / 114 / 181 mV
     - 15 to 21 extrema after the rising edge; one mismatch sample of 20 never settles
   * - 2a. Expansive split devices, no load sense
     - 1036 mV at tt (331 mV with the copy cascode)
     - 1036 mV at tt (474 mV)
     - oscillates at 25 to 30 MHz; other corners not run
   * - 2b. As 2a, load-sense replica and keep-alive clamps
     - 140 / 127 / 156 mV
     - 165 / 142 / 191 mV
     - settles within 0.95 us, all 20 mismatch samples settle
   * - 2c. As 2b, undershoot gain divided by the load current
     - 119 / 106 / 140 mV
     - 166 / 143 / 191 mV
     - 7 extrema: the undershoot boost comes in three bursts
   * - 2c with the undershoot output halved (this cut)
     - 138 / 108 / 149 mV
     - 166 / 143 / 191 mV
     - no bursts at tt, 4 to 7 extrema, settles within 0.95 us

The limit is set by the slope loop, the loop that the reducers close around the pass device.
At 10 mA a current into OUT moves VOUT by about 7 kOhm (the nulling resistor in series with the
Miller capacitor, with the pass device as a follower) out to about 20 MHz, so a linear slope
drive of 40 to 60 pF has 30 to 40 dB of loop gain up to tens of MHz. Copies of the load-step deck
with an ideal slope current into OUT (analyses in scratch copies, not designs, and not committed) showed that such a drive gives
35 to 45 mV at every corner when its lag is first order, even 30 ns of it, but that any second
pole of 1 ns or more makes it oscillate at 10 mA. A current input on a 1 to 2 pF coupling
capacitor needs a flipped voltage follower to be fast, and that follower is itself a lightly
damped second-order loop near 10 to 50 MHz, with its speed set by its rest current. Any rest
current has to be removed before OUT, because its error is an offset that calibration never
sees (the reducers are off while it runs); in attempt 1a the two sides were 5 uA apart at rest
and VOUT moved 38 mV. A few microamps of rest current in each node is the most the quiescent
budget allows. Dividing the gain by the load current makes a two-pole sensing path stable, but
in the ideal copies it already costs 74 to 104 mV of undershoot. An expansive transfer, small at
rest and large once the slope passes a threshold, keeps the small-signal slope loop below unity
but tends to fire in bursts, and any threshold above about 0.1 V/us per pF of coupling doubles
the spikes (ideal copies: 55/69 mV at 0.2 V/us against 35/37 mV with none). So within this
architecture and a quiescent current near 110 uA the undershoot and overshoot rows stay open,
with 149 and 191 mV (ff_hot) as the best figures of a circuit that also settles.

How the reducers raise the amplifier's tail current
---------------------------------------------------

Each reducer is an RC differentiator in current mode. About 2 pF of cap_mim_m3_1 couples VOUT
into the input of a flipped voltage follower, whose device carries its 2.8 uA of rest current
plus the displacement current, C dVOUT/dt. A cascoded copy of that device gives the same current
on a second branch, a fixed current 12 % above the rest current is subtracted, and what is left
feeds an lvt diode, held near 30 nA at rest by a keep-alive follower so that it never starts from
cut-off. The diode drives a wider standard-threshold output, whose gain grows about fifteen times
as the diode leaves weak inversion.

In the undershoot reducer that output is the tail of an extra REF-side nfet_01v8_lvt whose drain
is OUT. While VOUT falls this split input device's tail current rises from nothing to about 55 uA
within 20 ns (reducer bench, tt), and it pulls the pass gate down directly, without changing the
main pair's tail or gain. A replica of the pass device at 1/1000 steers part of that tail into a
second device on a dump node as the load grows, so the boost fades at full load, where the slope
loop is strongest. The overshoot reducer is built the same way in the other polarity and pushes
OUT up through a PMOS mirror of its own; its threshold rises with the load through a replica at
1/2000, and on the reducer bench it gives under 0.2 uA, so it is present but ineffective.

Extrema after a load edge
-------------------------

The extrema row counts every turn of VOUT beyond 6 mV of the level that follows, with 1 mV of
hysteresis. The first cut gave 4 at typical before any reducer change: after the load is released
VOUT rises 10.7 mV within 20 ns, dips to 6.8 mV as the Miller capacitor kicks the gate, and only
then overshoots by 167 mV and undershoots by 36 mV. The present cut gives 4 at tt and ff_hot and
7 at ss_cold, and 4 to 5 over 20 mismatch samples at tt. Both the extrema rows stay open with the
spike rows, since the fast wiggles come from the same gate dynamics.

Slope-loop margin
-----------------

``make review-margins`` breaks the slope loop at the reducers' coupling capacitors (the assembly's
SENSE port) with the main loop closed. On 2026-12-24 its gain stayed below unity at every corner
and load: peak -38.9, -16.1 and -17.6 dB at 0, 1 and 10 mA at tt, -35.4, -11.5 and -18.9 dB at
ss_cold, and -35.1, -16.4 and -16.6 dB at ff_hot. It therefore cannot oscillate in small signal,
and the bursts above are a large-signal effect. The margin of the main loop with the reducers held
at their peak was not run: holding a reducer at 55 uA needs an equal current into OUT to keep the
operating point, and the assembly has no meter on the split devices to set it. Since the split
devices are cascodes on current-source tails, a boost does not change the main pair's gm.

Loop margin hidden below 1 kHz
------------------------------

With a linear slope drive in an ideal copy, the loop bench printed no phase margin at all: the
dominant pole fell below the sweep's start at 1 kHz, so the phase there was already past 45
degrees and the measure refused the loop as inverted. The sweep now starts at 1 Hz, which gives
the same figures for the present loop (62.0 and 122.0 degrees at tt).

Reducer bench on the old ports
------------------------------

Once the reducers took REF, FB and OUT in place of TAIL, the reducer bench still drove TAIL and
stopped on an unknown subcircuit, and ``make review-runs`` failed with it. The bench was rewritten
to read the current each reducer puts into OUT, with OUT held at the level a servoed finger of the
pass device gives at the stand-in's current, since a fixed VIN - 0.6 V looks like full load to the
load-sense replicas at ff_hot.

Drawing the core
----------------

Failures met while drawing huldo_core with layout/huldo_core.tcl (Magic, the kit's sky130A
technology), each found by Magic's full DRC or by ``signoff extract`` and mended in the script:

- The kit's MIM cell stops at 30 um a side, so the reducers' 31 x 31 um coupling capacitor drew
  as 30 x 30 without a warning. Each reducer now has two 22 x 22 um halves in its schematic
  (1.97 pF against 1.95 pF) and in the layout.
- Metal risers overlapping the kit MIM cell's top-plate contact gave "can't abut or partially
  overlap between subcells", and metal3 over its bottom-plate via3 "can't overlap those layers".
  The script now draws the capacitor itself in the top cell (plate, capm, contact and metal4), so
  risers join plain metal.
- Magic draws a via as its cut and least enclosure, so 0.15 and 0.2 um via areas failed the via
  widths (0.26 and 0.28 um drawn). A lone via3 landing also failed metal3's least area (0.24 um2),
  so it is 0.5 um square.
- Gate contacts 0.19 um from a p diffusion failed licon.9 with the implant margin (0.235 um); the
  poly bar's contacts now sit 0.25 um from every diffusion.
- A row's ring side was placed from the slot pitch and overlapped the last device (diff/tap.3 and
  the butted-junction rules); it is now placed 0.5 um past the last device's diffusion.
- The channel above the capacitors was 0.8 um from them, inside capm.11 (1.34 um to unrelated
  metal3); the channel now starts 2 um above.
- Two resistors made with the same cell name left one: the second call replaced the first. Each
  now takes its row's name. The kit's resistor cell also lands 0.265 um off the box it is given,
  so the script reads the centre from where it landed before wiring its ends (LVS showed both
  ends open).

Extracted core against the schematic
------------------------------------

On the extracted core (the CI run of commit c025062 on 2026-12-24, README table) every row that the schematic
met is still met, but three moved the wrong way:

- Undershoot rose from 148.6 to 175.5 mV and overshoot from 191.3 to 202.0 mV at ff_hot. Both
  rows were already missed and pending. The likely cause is the wiring capacitance the drawn
  reducers add on their inner nodes, which slows a boost that was already late; no run has
  isolated it. Not mended: the rows stay pending with their three attempts, and the
  extracted figures are now the recorded ones.
- The trimmed error at ff_hot rose from 5.11 to 5.96 mV against 6 mV. The error at no load is
  set by the amplifier's finite gain (43.5 to 44.5 dB on the core bench, under the 46 dB budget)
  between the calibration point and the no-load gate voltage; the 0.85 mV added is the same
  order as the core bench's FB-to-REF offset at code 16 (1.9 to 2.9 mV at the input); which parasitic moved it was not isolated by a run. Not mended yet; it is finding 17 of the design review.
- Phase margin at ff_hot without load fell from 59.0 to 56.7 degrees. OUT carries 181 fF of
  wiring (tracks to the DAC switches and both reducers), the likely cause; not isolated by a run.

Amplifier gain under its 46 dB budget
-------------------------------------

The core bench (benches/core_gain.sp) reads 43.5 dB at ss_cold, 44.5 at tt and 44.1 at ff_hot on
the schematic, against the 46 dB that HULDO architecture, Budgets, DC error sets. A helper's
analysis on scratch copies of that bench, with OUT forced and swept by 2 mV at the 1 mA point,
found that the REF-side input device sets 74 to 90 % of the conductance on OUT (1.03 of 1.15 uS at
ss_cold). The mirror sets 10 to 25 %, and the DAC and both reducers set under 2 %. Even with a
perfect mirror the pair would give 44.5 dB at ss_cold, where OUT sits at 0.66 V for 1 mA and the
device keeps only 0.34 V across it. In weak inversion that device's output conductance hardly
falls with L: at ss_cold it reads 1.03 uS at 80/4 and 1.00 uS at 320/16, at the same W/L.

The first two attempts were run with ``signoff sim ... --schematic`` at the three corners in a
helper's working copy that was not kept; neither change was committed, since both failed, so their
figures can be made again only by editing cells/ea.cir as described. The third is the committed
design:

1. Mirror 240/3 (eight fingers of 30/3), pair unchanged: 44.9 / 43.8 / 44.7 dB (tt / ss_cold /
   ff_hot). No-load phase margin fell 5 to 6 degrees. One of 20 mismatch samples at ss_cold
   trimmed to code 31 and left 14.4 mV of error; the cause was not found.
2. Pair 80/8 (eight fingers of 10/8) with the same mirror: 45.4 / 44.6 / 45.0 dB. PSRR at ff_hot
   fell to 24.83 dB, missing its 25 dB.

In scratch sweeps of the core bench alone, the best size reached 45.4 dB at ss_cold (pair 80/20,
mirror 320/4), at 31 % less gm. Sizing alone does not reach 46 dB. Getting there would need more
drain voltage on the pair at ss_cold, where a cascode has no room, so it is a change of
structure for the design review. The output error rows that this gain serves are met.

3. Self-cascode pair, kept. Each input device became two lvt devices in series on the same gate:
   the old 80/4 below, which keeps the pair's matching and noise, and a 320/0.5 above it, whose
   W/L is 32 times larger. The lower device keeps only about 50 mV (2.5 Ut at -40 C) with its
   drain held nearly still by the upper one, so it needs little more headroom than a single device
   and no bias line. All gains below are at the core bench's 1 mA point. The scratch sweep on the schematic core (``signoff sim signoff/huldo_core.toml core_gain
   --schematic``, three corners) gave 42.6 dB at ss_cold for a 160/0.5 top, 36.5 dB for 160/0.25,
   41.8 dB for 80/1, and 47.1 / 51.9 / 52.3 dB (ss_cold / tt / ff_hot) for 320/0.5. With the top
   drawn as 32 fingers of 10/0.5 the committed schematic reads 46.99 / 51.82 / 52.32 dB and the
   extracted core 51.82 dB at tt. On the schematic, in a scratch copy with the top at 8 fingers, the
   trimmed error fell to 1.87 to 2.57 mV over the corners and to at most 3.07 mV over 20 mismatch
   samples at each of tt, ss_cold and ff_hot, against 4.7 mV at tt and 7.1 mV at ff_hot before. The
   cost is on the extracted core at ff_hot: no-load phase margin 53.6 degrees (56.7 before) and PSRR
   25.65 dB at 1.6 V (25.86 before), from the upper devices' drain capacitance on OUT and DIODE.
   These figures come from ``signoff sim`` runs of the loop and psrr benches at tt and ff_hot; the
   CI run gives the rest.

With the self-cascode pair, a run of the start-up bench on the extracted core at ff_hot with 20
mismatch samples (``signoff sim signoff/huldo.toml startup --corner ff_hot --samples 20``) gave a
trimmed error of 2.49 mV at the nominal die and 1.57 to 3.58 mV over the samples, where the
schematic core had given 4.8 to 7.1 mV before, three samples over 6 mV.

The sign-off run of commit 7251d4e, the first whole run with the self-cascode pair, gives the
amplifier 46.9 / 51.8 / 52.3 dB on the extracted core and a trimmed error of 1.88 to 2.55 mV over
the corners (2.75 mV at worst over 20 samples at tt). The pair's extra capacitance on OUT costs
the load step: undershoot 182.8 mV and overshoot 210.3 mV at ff_hot, against 175.5 and 202.0 mV
before. Both rows were already missed, so this was accepted for the gain and the error margin.

Logic bench end check fooled by a mid-range code
------------------------------------------------

The logic bench first counted how often codes 0 and 31 came out anywhere in its offset sweep, to
show that the sweep reaches both ends of the trim range. A stand-in whose top trim bit flips as
READY rises still passed that count, because offsets near zero then give 0 and 31. The end checks
now take only the offsets beyond the range by more than the noise window, and each of those must
hold code 0 or code 31.

Icarus and a conditional of strings
-----------------------------------

Icarus 13 stopped elaborating the reset test with ``Data types string and bool of ternary do not
match`` on a conditional that chose between ``$sformatf`` and string literals. The test names its
outputs through a function with a case statement instead.

Logic flow
----------

OpenSTA refused ``set_timing_derate -early 0.95 -late 1.05`` with STA-0110 (only one of -early and
-late), which stopped the flow at its first read of the SDC. The derate is now two commands.

With only the default output delays, the hold check on cmp_en ran from its falling launch edge to
a rising edge and showed 251 ns of slack, so it checked nothing. The real hazard is cmp_en moving
while CLK is still high at the strobe gate, so the SDC adds a minimum output delay of 0 counted
from the falling edge (0.35 ns of slack at the fast corner when it was added).

The router's DRC report is empty when the block is clean, so an empty file cannot tell a clean run
from a lost one. flow/reports.py counts the report's markers against the router's last count in its
log. A run of the router stopped after its first pass gave 21 markers and a count of 21.

The flow's folder is writable on this machine, so flow/run.sh runs make from its work folder with
``-f``, which keeps every file the flow writes out of ``$FLOW_HOME``.

Trim over many dies
-------------------

The 200-sample transistor run takes about an hour, so the spread of codes over many more dies
comes from the logic bench's behavioural amplifier and comparator (gain 200, 0.5 mV per code at
the input, OUT settling in 195 ns, 1 mV rms of comparator noise) with the real RTL.
``make trim-record`` calibrates 10,000 dies, each with a seeded normal offset at the input. It was
run on 2026-12-24; it takes about 4 s.

.. list-table::
   :header-rows: 1

   * - Input offset sigma
     - Codes
     - At code 0 or 31
     - Residue at VOUT, worst and rms
     - Residue over one step (0.67 mV)
   * - 0.66 mV (the 200-sample run's untrimmed sigma of 0.88 mV at VOUT)
     - 10 to 21
     - 0
     - 0.68 mV, 0.39 mV
     - 42, all within the comparator noise
   * - 2.64 mV (four times)
     - 0 to 31
     - 46
     - 5.15 mV, 0.40 mV
     - 55, the dies beyond the range

The residue is one-sided (the search keeps the highest code that leaves OUT above DIODE), which
is the trim_residue row of signoff/pending. No die was left without READY.

Loop model and its fit
----------------------

The Verilog-A loop model (model/huldo_loop.va) is fitted at each corner by ``python3 model/fit.py``,
the command of the model bench. It runs four block benches on the extracted core and the schematic
leaves (benches/model_pass.sp, model_amp.sp, model_reducer.sp and model_noise.sp), fits the
parameters with a small bounded least-squares routine in numpy, and then runs the load step on the
transistors (benches/model_load_step.sp, the load_step bench's stimulus and measure) and on the
model (benches/model_step.sp). The readout frame (benches/model_frame.sp) has 64 lines of 10 us,
each with the column load of 10 mA on for 5 us, with 0.3 us edges.

Failures met while building it:

- A charge-based square law with a triode term fitted the pass device with 14 % rms error: at
  L = 0.15 um the current is nearly linear in the overdrive (exponent 0.76 to 0.85) and its drain
  dependence is a threshold shift. A softplus raised to a fitted power, with a DIBL term and a
  linear drain term, fits to 2 to 2.4 % from 20 uA to 30 mA at all three corners.
- A DC sweep of the core restarts gmin stepping at every point (about 0.2 s a point for one
  extracted core, with or without rshunt or a larger itl2), so the amplifier's gain is read from
  the output admittance in an AC run and the DC sweep is kept to 51 points.
- One pole on the mirror half of the pair could not give the measured 18 degrees of lag at
  3 MHz with only 7 % less magnitude; one pole on the whole transconductance fits to 10 MHz.
- The undershoot reducer's boost starts about 10 ns after the slope and then rises within a few
  nanoseconds, which one lag cannot give. OpenVAF has no delay, so the model uses four equal lags.
- ngspice's control blocks do not see a deck's .param values; the benches use .csparam.
- Meas results vanish when an AC run makes a new plot, so the gate levels are kept in string
  variables before the AC runs.
- The load sense of the undershoot reducer falls far faster than the pass current rises (a quarter
  at 1 mA, one hundredth at 10 mA), so its fitted exponent is 6.2 to 10, near its bound of 12.

The model undershoots 14.6 to 17.6 % less than the transistors. The transistor undershoot comes in
bursts (VOUT turns back up 30 ns into the edge and falls again), which the smooth lagged boost of the
model does not reproduce, so its minimum is shallower.

The planted fault that moves the model
--------------------------------------

The first choice of slip was the undershoot reducer's output device M9 drawn at W = 0.42 for
W = 3, a seventh of its mirror ratio. In a scratch copy on the schematic core at tt it raised the
transistor undershoot from 137 to 194 mV and the model's from 124 to 160 mV, so the model
followed it (agreement 17.6 %). No row caught it: the undershoot and frame droop rows fail
without it, the agreement row still passed, and the frame's settling moved from 0.90 to 0.91 us.
A row made up to catch it would have been a new gate chosen for the fault, so that slip was
dropped.

The fault kept (tests/faults/miller_cap_short.patch) types the Miller capacitor's length as 6 um
for 60 um in cells/pass.cir, which leaves 0.71 pF of its 7.2 pF. The fit first refused it, since its
lower bound on the capacitor was 1 pF, so that bound is now 0.1 pF. In a scratch copy at tt
(``signoff sim signoff/huldo.toml model --corner tt``) the fitted loop then rings after each line
edge of the frame: frame settling 4.89 us against the 2 us of the frame_settle row (0.95 us without
the slip), while the model still agrees with the transistors' undershoot within 5.1 %. The pass
cell is not drawn, so the patch touches the schematic alone.

Long noise record on the model
------------------------------

``make model-records`` refits the model at tt through the model bench on the extracted core and
records 10 ms of output noise at 10 mA, driven by a seeded input-noise record shaped from the
fitted white and flicker density. It was run on 2026-12-24 at commit 489fe12 and took 1 min 30 s.
The model's .noise gives 9.24 uVrms from 100 Hz to 100 kHz (the transistors' .noise at tt in the
sign-off run gives 9.39 uVrms). The record gives 8.91 uVrms in the same band, and its own input
record, referred to the output by the loop's DC ratio, 9.00 uVrms. The record is 3.5 % under the
.noise; the shortfall was not traced, and at 10 ms the record's lowest decade holds only a few
cycles of 100 Hz.
