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

The 1200 um device of the present cut leaks 53.1 uA at VOUT = 0 and 3.3 uA (3.84 %) at 1.2 V at
ff_hot (CI run of 46f9177). With EN low the divider cannot pull the rail down against the first of
these: in an operating point of the extracted pass stage with its gate at VIN and the divider alone
on its drain VOUT rests at 0.34 V at ff_hot (under 2 mV at tt and ss_cold), and a copy of the
start-up bench at ff_hot started from 0.34 V reached READY at 17.5 us with code 16 and 2.47 mV of
error, as from 0 V (scratch decks on the circuit of 46f9177, outside CI).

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

Ideal bound of the reducers
---------------------------

To see how far any reducer could take the present loop, ``make review-bound`` replaces both
reducers with an ideal behavioural element and keeps every other cell as transistors, the
amplifier and trim DAC from their schematics (review/bound.toml and the decks in review/bound).
The element senses only what a transistor reducer could plausibly sense. Each side couples VOUT
through 2 pF and reads the displacement current as a slope in V/us behind a first-order lag. A
pfet_01v8 replica of the pass device at 1/1000, with its gate on OUT and its drain held at VOUT,
gives the load current behind a lag of its own. The drive is zero inside a dead zone, then grows
with the slope at a fixed gain divided by 1 + load / knee, is clamped, and passes a second pole.
The undershoot side sinks it from OUT and the overshoot side pushes it into OUT. Each output is
scaled down within 50 mV of its rail, so it can never drive OUT past VSS or VIN, and there is no
rest current. Every number below is a ``.param`` of review/bound/spike_ideal.spice, which
``make review-bound BOUND_AT="tau_first=4n,tau_second=2n"`` changes through ``signoff sim --at``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - ``tau_first``
     - 3 ns
     - first lag of the slope
   * - ``tau_second``
     - 1 ns
     - second pole, on the drive
   * - ``tau_load``
     - 3 ns
     - lag of the load sense
   * - ``dead_zone``
     - 0.05 V/us
     - slope below which the drive is zero
   * - ``gain_under``, ``gain_over``
     - 20 pF, 120 pF
     - drive per slope (uA per V/us) at no load
   * - ``knee_under``, ``knee_over``
     - 3 mA, 0.4 mA
     - pass current that halves the gain
   * - ``clamp``
     - 100 uA
     - largest drive
   * - ``c_couple``
     - 2 pF
     - coupling capacitor of each side

The figures below come from ``make review-bound`` at commit 2ffcc54 on 2026-12-25, run three
times: with the values above (3 ns + 1 ns), with ``BOUND_AT="tau_first=4n,tau_second=2n"`` and
with ``BOUND_AT="tau_first=6n,tau_second=2n"``. Each run takes about 20 s with ``-j 3``. The
reference without reducers is ``signoff sim review/bound.toml load_step --corner tt,ss_cold,ff_hot
--samples 0 -j 3 --at gain_under=0 --at gain_over=0`` at the same commit. For the 0 to 10 mA step:

.. list-table::
   :header-rows: 1

   * - First lag + second pole
     - Undershoot (tt / ss_cold / ff_hot)
     - Overshoot
     - Extrema
     - Settling
   * - no reducers
     - 270.0 / 232.0 / 285.8 mV
     - 178.5 / 150.6 / 204.9 mV
     - 4 / 7 / 3
     - 0.94 / 0.86 / 0.98 us
   * - 3 ns + 1 ns
     - 83.3 / 65.4 / 95.2 mV
     - 68.9 / 55.2 / 79.5 mV
     - 1 / 1 / 1
     - 0.82 / 0.77 / 0.85 us
   * - 4 ns + 2 ns
     - 95.6 / 112.2 / 95.5 mV
     - 67.8 / 53.2 / 78.9 mV
     - 45 / 80 / 21
     - 0.82 / 0.77 / 0.85 us
   * - 6 ns + 2 ns
     - 102.1 / 122.2 / 97.4 mV
     - 67.3 / 53.5 / 77.7 mV
     - 37 / 58 / 23
     - 0.82 / 0.76 / 0.84 us

The same runs step the load to 1 mA and 3 mA (``step_current``). "Oscillates" marks a run in
which VOUT did not return within 12 mV of 1.2 V at load, so the bench printed no spike figures:

.. list-table::
   :header-rows: 1

   * - First lag + second pole
     - Step
     - Undershoot (tt / ss_cold / ff_hot)
     - Overshoot
     - Extrema
   * - 3 ns + 1 ns
     - 1 mA
     - 38.3 / 30.6 / 43.1 mV
     - 31.5 / 26.9 / 33.8 mV
     - 1 / 1 / 1
   * - 3 ns + 1 ns
     - 3 mA
     - 55.1 / 43.6 / 62.5 mV
     - 44.6 / 36.5 / 49.4 mV
     - 1 / 1 / 1
   * - 4 ns + 2 ns
     - 1 mA
     - 38.2 / oscillates / 43.0 mV
     - 30.3 / oscillates / 33.3 mV
     - 1 / - / 1
   * - 4 ns + 2 ns
     - 3 mA
     - oscillates / oscillates / 62.3 mV
     - oscillates / oscillates / 48.1 mV
     - - / - / 5
   * - 6 ns + 2 ns
     - 1 mA
     - 38.1 / oscillates / 42.9 mV
     - 30.4 / oscillates / 33.0 mV
     - 21 / - / 1
   * - 6 ns + 2 ns
     - 3 mA
     - 54.8 / oscillates / 62.0 mV
     - 41.7 / oscillates / 48.4 mV
     - 19 / - / 1

In each oscillating run both drives sit near their clamp (81 to 95 uA) for as long as the load is
on, and the oscillation stops once the load is released. The bench prints the swing over the last
2 us at load (``swing_full_mv``): 69 mV (1 mA, ss_cold) and 110 and 146 mV (3 mA, tt and
ss_cold) with 4 ns + 2 ns, and 95 and 187 mV (1 and 3 mA, ss_cold) with 6 ns + 2 ns. The
frequency, 51 to 70 MHz, was read from the zero crossings in the waveform that each run writes
(load_step.txt), with a short script that is not in the project.

Phase margin and supply rejection are the same at every lag setting: 58.0 / 58.8 / 54.7 degrees
at no load and 116.3 / 104.9 / 107.9 degrees at 10 mA (tt / ss_cold / ff_hot), and PSRR at
100 kHz of at least 26.20 / 26.86 / 25.82 dB over 1.6 to 2.0 V, all met. The dead zone holds the
element off at the operating point, so an AC analysis sees only its coupling capacitors and the
replica gates. These two benches therefore do not test the element's own loop, and only the
load step does. A copy of the psrr deck with an extra main tail of Ipass / 2000 added (not kept)
gave 28.15 dB at ff_hot, 1.6 V, so the worst PSRR of this bound is set by the fixed 15 uA tail.

Even the ideal element leaves 95 mV of undershoot and 80 mV of overshoot at ff_hot, so the
60 mV rows stay out of reach in this loop whatever the reducers are built from. Of the three lag
settings only the one with a 1 ns second pole is clean. With a 2 ns second pole, which is closer to what a transistor
path gives (a 2 kOhm input resistor on 2 pF is already 4 ns), the same gains fire in bursts on
the 10 mA edge and oscillate at 1 and 3 mA, so a transistor cut would need less gain or a wider
dead zone and would land above these figures. The present cut's 183 mV of undershoot at ff_hot on
the extracted core is about twice the clean ideal bound.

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
then overshoots by 167 mV and undershoots by 36 mV. The present cut gives 4 / 3 / 7 at tt /
ss_cold / ff_hot and 3 to 5 over 20 mismatch samples at tt (CI run of 46f9177). With BOOST_EN held
low the loop alone turns twice, so the rest are the reducers' bursts (Loop ringing between the named
loads, below); the extrema rows stay open with the spike rows.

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

Extracted blocks against the schematics
---------------------------------------

With the pass stage, divider and comparator drawn and extracted (the CI run of 7829f4a) beside
the same regulator with them as schematics carrying estimated wire loads (the CI run of a86d0b7),
every row that was met is still met and no row moved by more than its margin (doc/datasheet.rst,
Extracted blocks against schematics, typed out by tools/extraction_table.py). The moves worth a
word:

- PSRR fell by 0.41 / 0.38 / 0.46 dB at tt / ss_cold / ff_hot, to 25.19 dB at ff_hot, 1.6 V,
  against a margin of 0.65 dB. Isolating runs: the psrr bench at tt, 1.8 V on the netlist of a
  ``signoff run signoff/huldo.toml`` of bbdeac6 with the pass stage and divider listed as drawn,
  with one capacitor of the extracted pass cell removed at a time: the run folder
  build/signoff/huldo/spec/psrr/tt_vdd_1.8 copied, the capacitor's line in the pass subcircuit of
  its cells.spice commented out, and ``ngspice -b run.sp`` run there by hand (no make target). Without the 308 fF from VOUT to
  ZN PSRR reads 25.94 dB (26.02 dB on the schematic, 25.61 dB with every capacitor); without the
  691 fF from VIN to VOUT it reads 25.61 dB, and without the 92 fF from GATE to VIN 25.63 dB. The
  308 fF lie between the Miller capacitor's metal4 top-plate strap and its metal3 bottom plate
  over the capacitor's 3,600 um2 (about 0.09 fF/um2, as the extraction gives over the core's
  MIMs), which Magic reports beside the capacitor device. They add 4 % to the Miller capacitance,
  so the loop gain at 100 kHz falls by about as much (0.36 dB), and the phase margin rises by 1.1
  to 1.5 degrees. Not mended: the row keeps 0.19 dB. A smaller drawn capacitor would give back
  what the phase margin gained, and the phase margin is the closer row at the crossings outside
  the locked corners (signoff/pending, pm_crossings). The last 0.08 dB at tt was not isolated by
  a run.
- The comparator's decision in the regulator's bench fell from 186.5 to 174.8 ns at ss_cold: its
  input pair is now 4/0.4 a side (Drawing the pass stage, divider and comparator, below).
- The trimmed error over 20 mismatch samples fell from 3.23 to 2.94 mV. The divider's eight
  halves are new device instances, so the samples draw other mismatch for it; this is no gain of
  the drawing.
- The VIN-ramp start-up reaches READY at 22.0 / 23.0 / 22.0 us against 21.5 / 23.0 / 22.5 us: the
  logic left reset one clock edge later at tt and one earlier at ff_hot (search from 7.5 us
  against 7.0 and 8.0 us). Its cause was not isolated by a run.
- Of the rows already missed and pending, undershoot fell by 0.4 to 3.0 mV, overshoot rose by 1.3
  to 2.0 mV and the line step's added deviation rose by 0.25 to 0.40 mV (3.66 mV at ss_cold);
  these moves were not isolated by a run.

Drawing the pass stage, divider and comparator
----------------------------------------------

Failures met while drawing the three blocks with layout/pass.tcl, layout/divider.tcl and
layout/comparator.tcl, each found by a run and mended in the cell or its script. The figures in
this list come from ``signoff sim`` and ``signoff run`` runs of the block's own configuration
made while drawing, on the cell and script as they then stood, outside CI; none of those drafts
was kept. The figures of the blocks as drawn are those of the CI run of 7829f4a (README, Results).

- Divider: splitting each 68 um unit into two series halves for the common centroid
  (D B B T B B T B B D) added two resistor heads a unit, and halves of 34 um gave 15.99 kOhm
  against the 15.70 kOhm of the four whole units (1.85 % more). The halves are now 33.36 um,
  which gives 15.699 kOhm at tt and 76.4 uA, as before (``signoff sim`` of the leakage bench at
  tt). The ratio does not depend on it.
- Divider: the layout script placed its heads and pads for halves of 34 um; they now follow the
  length.
- Comparator: the input pair split into halves of 1 um for its cross-quad took 274 ns for 1 mV at
  ss_cold on the schematic (253 ns as one device of two fingers), against 250 ns: at ss, -40 C a
  1 um finger of nfet_01v8_lvt carries about a third less current than a 2 um one at the same gate
  voltage (narrow-width effect). Each half is now the old 2/0.4 device, so a side is 4/0.4, with
  twice the input capacitance (about 16 fF on OUT and on DIODE) and 65 mV of kickback at ff_hot
  against 30 mV before.
- Comparator: INP on metal3 coupled 0.23 fF from CLK against 0.04 fF on INN, which gave -3.4 mV
  of offset at tt on the extracted block. The gates now cross below the pair and both rise on
  metal1 at the sides.
- Comparator: DP crossed the TAIL strap on metal1 where DN did not (0.04 fF more on DP). Each now
  crosses TAIL once, at different heights. At tt and ff_hot the decision falls within the CLK
  edge, so 0.02 fF of imbalance on DP/DN or XP/XN gives tenths of a millivolt: the equaliser was
  raised away from the XP/XN crossing and both drain lines carry matching stubs, until the
  extracted offset read 0.0 / +0.16 / +0.16 mV at tt / ss_cold / ff_hot (an input ramp of 0.08 mV
  steps over 25 strobes; random mismatch not simulated).
- Comparator: the first drawing took 209 ns at ss_cold in its own bench (comparator_decision), mostly from about 2 fF of wiring on XP and
  XN (that wiring removed alone gave 133 ns). The latch was redrawn more compactly, with the
  inverters sharing diffusion with the reset devices: 189 ns, against 250 ns.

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

On this behavioural amplifier the residue is one-sided, since the search keeps the highest code
that leaves OUT above DIODE. On transistors each trial is strobed before OUT minus DIODE has fully
settled, so the search can end one or two codes from the code at which OUT meets DIODE; that is the
trim_residue row of signoff/pending, and this record cannot show it. No die was left without READY.

Loop model and its fit
----------------------

The Verilog-A loop model (model/huldo_loop.va) is fitted at each corner by ``python3 model/fit.py``,
the command of the model bench. It runs four block benches on the extracted core and the schematic
leaves (benches/model_pass.sp, model_amp.sp, model_reducer.sp and model_noise.sp), fits the
parameters with a small bounded least-squares routine in numpy, and then runs the load step on the
transistors (benches/model_load_step.sp, the load_step bench's stimulus and measure) and on the
model (benches/model_step.sp). The readout frame (benches/model_frame.sp) then had 64 lines of
10 us, each with the column load of 10 mA on for 5 us, with 0.3 us edges. The benches and the frame
have grown since (Model noise from the amplifier alone, Readout frame of reset and signal phases,
Model amplifier's mirror and feedback lag).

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

On the cut of that time the model undershot 14.6 to 17.6 % less than the transistors. The transistor undershoot comes in
bursts (VOUT turns back up 30 ns into the edge and falls again), which the smooth lagged boost of the
model does not reproduce, so its minimum is shallower.

Model of the rebuilt reducers
-----------------------------

The model's reducer branch now carries both sides of the rebuilt cut: a slope current past a dead
zone, with its gain, clamp and four equal lags, multiplied by a share that falls with the pass
current (model/huldo_loop.va, spike reducers). The reducer bench holds OUT at the idle, 1 mA and
10 mA gate levels and drives VOUT in ramps of 1, 4 and 15 V/us both ways, and the fit takes each
side's parameters from those ramps alone. On the block bench the fitted boost is within 1.8 to
3.5 % (undershoot side) and 4.5 to 8.0 % (overshoot side) of the transistors' at tt, ss_cold and
ff_hot.

In the load step the model then agrees with the extracted core within 20.04 / 13.03 / 15.33 % at
tt / ss_cold / ff_hot in the CI run of 2ffcc54 (129.8 / 108.8 / 156.4 mV against 162.4 / 125.1 /
184.7 mV), so the agreement row misses at tt by 0.04 %. Before M24 was added to the overshoot side
(below), ``signoff sim signoff/huldo.toml model --corner tt,ss_cold,ff_hot -j 3`` at commit 6aa743c
of the lost working history (below) gave 20.05 / 13.03 / 15.13 %. The overshoot agrees within 1.6
to 2.8 % in the CI run of 2ffcc54. The fit of the same model on the
VSS-referred undershoot side of attempt 5 had agreed within 12.1 / 5.5 / 8.5 %.

Where the gap comes from, found in scratch runs at tt on the transistors and on the model:

- With the reducers off (BOOST_EN low, both reducer gains at zero in the model) the transistors
  undershoot by 293.7 mV and the model by 241.7 mV, so most of the gap is in the loop, not the
  reducer branch.
- With the model's OUT forced to the transistors' OUT waveform, the model's VOUT falls by 292.2 mV
  against 293.7 mV, so the pass device, the Miller branch and the output are right, and the
  amplifier's drive of OUT is what differs.
- The core's current into OUT during the step is 8 to 10 uA from 60 to 115 ns into the edge, where
  the model's amplifier gives 13 uA. A step of FB 0.15 V below REF with OUT held gives 8.5 uA within
  9 ns and then creeps to 12.5 uA at 200 ns, while the model reaches 14 uA along one 21 ns lag.
  Steps of 10 mV, and of 50 mV above REF, follow the 21 ns lag in both; 50 mV below REF gives
  3.6 uA within 9 ns (2.4 uA on the lag) and then falls behind it, so only the sinking direction,
  which the undershoot needs, has the slow part. Adding 1 pF to the model's OUT, which slows OUT
  about as much, gives 287 mV without the reducers.
- Two changes were tried and dropped: a sink and a source limit fitted over a 0.6 V wide FB sweep
  moved the model by 1 mV; a reducer case in which OUT steps from the idle to the full-load gate
  level during a 4 V/us fall (so that the load division follows a moving pass current) made the
  division softer and the agreement 22.5 %.

The model's amplifier therefore needed a large-signal lag of its own, fitted from a step of the
amplifier on its own, while its small-signal pole stays the one read from the AC run. That lag is
the mirror, and with it the agreement row is met (Model amplifier's mirror and feedback lag).

The planted fault that moves the model
--------------------------------------

The first choice of slip was the undershoot reducer's output device M9 drawn at W = 0.42 for
W = 3, a seventh of its mirror ratio. In a scratch copy on the schematic core at tt it raised the
transistor undershoot from 137 to 194 mV and the model's from 124 to 160 mV, so the model
followed it (agreement 17.6 %). No row caught it: the undershoot and frame droop rows fail
without it, the agreement row still passed, and the frame's settling moved from 0.90 to 0.91 us.
A row made up to catch it would have been a new gate chosen for the fault, so that slip was
dropped.

The fault kept (tests/faults/miller_cap_short.patch) types the Miller capacitor's length short in
cells/pass.cir and in layout/pass.tcl. On the 2400 um pass device it typed 6 um for 60 um, which left
0.71 pF of 7.2 pF. The fit first refused it, since its lower bound on the capacitor was 1 pF, so that
bound is now 0.1 pF. Since the pass device was halved the slip types 5.33 um for 53.33 um, leaving
0.66 pF behind the resistor beside the 0.8 pF direct share, which the slip does not touch. In the CI
run of 46f9177 the fitted loop then leaves one edge of the readout frame at ss_cold unsettled when the
next edge comes, so frame_settle has no value there, and settles in 1.23 us at ff_hot (0.86 us without
the slip) and 0.82 us at tt (as without it); the model still agrees with the transistors' undershoot
within 14.4 %. The catch now rests on that one corner: with the share in place the shortened
capacitor leaves a better damped loop than it did before.

Long noise record on the model
------------------------------

``make model-records`` refits the model at tt through the model bench on the extracted core and
records 10 ms of output noise at 10 mA, driven by a seeded input-noise record shaped from the
fitted noise of the amplifier, the divider and the run switch. It was run on 2026-12-25 on the
tree of commit 101f671 and took 2 min 48 s. The model's .noise gives 9.34 uVrms from 100 Hz to
100 kHz (the transistors' .noise at tt in the CI run of 101f671 gives 9.39 uVrms). The record
gives 9.02 uVrms in the same band, and its own input record, referred to the output by the loop's
DC ratio, 9.10 uVrms. The record is 3.5 % under the .noise; the shortfall was not traced, and at
10 ms the record's lowest decade holds only a few cycles of 100 Hz.

Overshoot push divided by the load
----------------------------------

The overshoot reducer of the previous cut raised its threshold with the load, so it gave under
0.2 uA exactly when the overshoot starts, at full load. That replica is gone, and the push is divided
instead. Without any division the overshoot side fired in bursts or held the 10 mA loop in a
relaxation oscillation, as the ideal bound predicts for a dead zone alone (attempt 4).

The division is a steering pair under the mirror output. M22 passes the push into OUT with its gate
on a knee diode, and M23 dumps it to VSS with its gate on the pass gate itself, so the share that
reaches OUT falls as the pass current rises, with no replica and no lag in the load sense. Three
things went wrong on the way (doc/attempts/load_step_4.rst):

- With a standard pfet pair the steering node needs about 0.65 V of gate drive at 50 uA and runs
  into VIN, so the push stopped near 4 uA. The pair is now pfet_01v8_lvt.
- With a symmetric lvt pair VOUT sat 26 mV high at ff_hot. At 85 C M23 leaked more than the
  output's rest current, the steering node fell under OUT, and M22 then conducted backwards and drew
  2.3 uA out of OUT. M23 is now a ninth of M22, and the knee diode is wider, so the steering node
  stays above OUT at rest.
- An hvt output after a standard diode has less gain than the diode itself below about 10 uA. The
  mirror is now an lvt diode (W=0.42, L=1) driving a standard output at L=0.15, which gives about
  the diode current at rest and ten to thirty times it above 3 uA.

On the extracted core the overshoot fell from 184 / 156 / 210 to 125 / 116 / 142 mV (tt / ss_cold /
ff_hot), and VOUT moves by at most 0.27 mV between BOOST_EN high and low.

Steering node under OUT at no load and 85 C
-------------------------------------------

The CI run of commit 8fc78d5 of the lost working history (below) gave 5.15 mV of output error at
ff_hot, against 2.49 mV in the sign-off run of 7251d4e, with code 16 both trimmed and untrimmed. The error is at no load. There
the pass device carries the divider's current with 0.21 V of gate drive at 85 C, so OUT sits at
1.793 V, the amplifier's mirror load is in triode, and every current drawn out of OUT costs FB
error. The overshoot reducer's M23 leaked more than M10's rest current at 85 C, STEER fell 15 mV
under OUT, and M22, whose gate KNEE was 43 mV under OUT, conducted backwards and drew current out
of OUT; FB stood 3.9 mV above REF. In a scratch copy of the extracted core with M22's OUT side cut
the error was 2.50 mV; with BOOST_EN low it was 5.41 mV, since the enable gates only M10.

- M23 as a standard pfet (W = 4.5 and 9) cut the error to 1.79 mV but moved the division's knee
  so far that the 10 mA loop relaxed: overshoot 226 / 260 mV and 44 / 102 extrema at tt / ff_hot,
  settling 2.5 us at ff_hot.
- An lvt pfet M24 with its gate at VIN feeds STEER a leak that tracks M23's over temperature; when
  cold both leaks vanish. Four times M23 gave 0.75 mV at ff_hot, but the excess it pushes into OUT
  grows with OUT, and the core's output conductance at the 1 mA gate level at ff_hot went from
  +0.58 to -0.57 uS, which the model fit refused and which would turn the amplifier's DC gain over.
  Twice M23 gave 2.35 mV and +0.07 uS. Kept: M24 equal to M23, 3.71 mV and +0.32 uS, with
  STEER 6 mV under OUT at no load at ff_hot instead of 15 mV.

``signoff sim signoff/huldo.toml untrimmed load_step load_step_1ma load_step_3ma line_step
boost_shift --corner tt,ss_cold,ff_hot -j 5`` on the extracted core with M24 drawn gives an
untrimmed error of 1.85 / 2.55 / 3.72 mV at tt / ss_cold / ff_hot, undershoot 162.4 / 125.1 /
184.7 mV, overshoot 125.3 / 115.7 / 141.8 mV, settling at most 1.01 us and the same extrema
(7 / 9 / 11). At the crossing of ff, 85 C, 2.0 V and high passives the error falls from 6.10 to
4.59 mV. The no-load point at 85 C stays the thin one: the same run's 20 mismatch samples at
ff_hot reach 5.44 mV untrimmed, where the sign-off's mismatch run is at tt only.

Undershoot input referred to VSS
--------------------------------

The undershoot reducer holds its input from VIN, so a line step reads as a load step. The new
line-step bench shows the reducers adding 3.3 mV to a 1.6 to 2.0 V step at ss_cold. A rebuilt side
with an nfet follower at its own Vgs above VSS, a 3 mA knee and 4.3 uA of rest current fixed that
(0.013 mV added) and met its rest-current constraints, but it oscillated at a steady 1 mA at ss_cold
on the extracted core, 120 mV peak to peak at 11 MHz, and its undershoot was 10 to 30 mV worse
(doc/attempts/load_step_5.rst). With its output disconnected the regulator held 1 mA cleanly, and a
lower knee did not help, so the present cut keeps the previous undershoot side and lists the line
step and the reducers' rest current (15.5 uA against 10 uA).

The underlying limit is the sensing lag. At 5 ns into the ramp VOUT has fallen only 4 mV, and to
pass the slope current through 2 pF the input must hold within 1 to 2 mV, which needs about 1.5 mS
of input conductance, some forty times what a follower gives at a microampere. Both sides respond
after 10 to 15 ns, and a boost that arrives that late comes in bursts, which is why every extrema
row stays open.

Lost working history
--------------------

The reducer work was first committed in a working history (among others commits 6aa743c, 332de31,
a9f76c3, e4c4969, 8fc78d5 and f1bf682) whose machine was shut down before it landed. Its last tree
came back as uncommitted changes and landed as commits 3c642cd and 2ffcc54; the older commits of
that history are not in this repository. What the project can make again was run again on
2ffcc54: every sign-off figure (the CI run of 2ffcc54), the ideal bound (Ideal bound of the
reducers, the same figures as before) and the crossings (doc/design_review.rst, Crossings). The
figures that only the lost commits made keep their commit's name with "of the lost working
history": the undershoot side of attempt 5, whose netlist was not kept, the cells of attempt 6
before M24, the model's agreement before M24 and the output error before M24. None of them is a
figure of the present cut.

Model noise from the amplifier alone
------------------------------------

The model's noise figure was the transistors' own output density, fitted and integrated, so it
agreed by construction and the model was never simulated for noise. The amplifier's input noise
is now fitted from a bench of the core alone (benches/model_amp_noise.sp): FB on a source, REF at
0.9 V through a noiseless resistor, and OUT driving the pass gate through the closed tgate with
the pullup and the comparator on it, held at the 10 mA gate level by a 1 GH inductor so that the
amplifier sees its real load at noise frequencies. ngspice refers the OUT noise to FB, and a white
plus flicker fit from 100 Hz to 100 kHz goes into the model card. The model adds the thermal noise
of the divider's Thevenin resistance and of the run switch (measured in benches/model_pass.sp),
which the transistors' .noise shows at 1.1 uV of the 9.4 uV at tt and 2.2 uV at ss_cold, where the
switch is 3 kOhm. The pass device (0.02 uV) and the nulling resistor (0.1 uV) are left out. The
model's own .noise at 10 mA (benches/model_fitted_noise.sp) is then compared with the transistors'.

Readout frame of reset and signal phases
----------------------------------------

The first readout frame was the 10 mA load step 64 times over, so its droop repeated the step
(135.445 mV against the model step's 135.415 mV at tt in the CI run of 850e14d). The frame is now
32 lines, each a reset and a signal phase of 1 to 2 us with its own current between 2 and 10 mA,
drawn from a seeded generator (model/frame.py, seed 2026), with 0.3 us edges. Each phase's droop,
overshoot and settling are read against the level that the model's own DC sweep of the load gives
at the current then flowing, since most edges come before the one before has fully settled, and an
edge that has not settled when the next one comes is carried on until a later phase settles.

The first cut of the new frame kept 2 mA flowing before and after the lines. The planted Miller
fault then settled in 0.38 us at tt (``signoff sim signoff/huldo.toml model --corner tt,ss_cold``
in a patched scratch copy of efbd2ab), because at 2 mA the output pole sits well above the
crossover and the loop is damped whatever the Miller capacitor. The frame now starts from no load
and returns to it for 10 us of blanking after the last line, where the loop has its least margin.
In the same scratch copy the fault then settled in 5.8 us at ss_cold. A limit cycle of a few
millivolts at no load can stay inside the 6 mV band, so the frame also reads the peak-to-peak of
VOUT over the blanking's last 2 us (frame_ripple, against the ripple row's 2 mV). In the fault run
of the CI run of 101f671, with the model's mirror (below), the faulted model's loop has -4.1 /
-11.6 / -0.8 degrees of margin at no load against the transistors' -8.8 / -15.9 / -0.6 at tt /
ss_cold / ff_hot, so the frame never settles at tt and ss_cold and settles in 9.86 us at ff_hot,
and its blanking shows 22 / 39 / 13 mV of ripple. The frame_settle row catches the fault.

Reset state at the DC point
---------------------------

d_cosim holds every output low at the DC point, before the logic has run. For every output but
HOLD that is the reset value, but HOLD low closes the loop, so the start-up bench began from a
regulated rail (VOUT 1.188 V at t = 0). An initial condition cannot move HOLD_D, which a
dac_bridge drives as an ideal source: with ``.ic`` on HOLD, RUN, the pass gate and VOUT the
logic's reset value reached the kit buffers only about 2 ns after t = 0, and in that time the pass
gate fell from 1.8 to 1.31 V and VOUT rose to 5.5 mV at tt. Switches that held HOLD and RUN for
the first 10 ns worked, but they stood between the logic's buffers and the analog blocks. HOLD now
crosses the d_cosim boundary inverted (rtl/huldo_cal_cosim.sv) and its dac_bridge turns it back
(spice/logic.spice), so HOLD is asserted from the DC point on, and the start-up decks
(benches/power_up.inc) set only ``.ic v(VOUT)=0``. At t = 0 VOUT is 0 V and the pass gate sits at
VIN at every corner. The start-up figures did not move, since in the old runs VOUT had fallen to
about 0 V by the time HOLD was released at 13.5 us.

No power-on reset with EN tied to VIN
-------------------------------------

The supply-ramp bench (benches/startup_ramp.sp) ties EN to VIN through 50 Ohm. The logic's input
bridges switch at half the corner's supply, so EN and the clock's high level cross that threshold
together and the logic sees three clock edges within 1.4 ns and passes both synchroniser stages at
once. The first trim bit is then decided near VIN = 1.58 V at tt, with the ramp still running, and
READY still comes, but the search can end one code from the steady start-up's (code 15 against
16 at ff_hot in the CI run of 46f9177). The bench starts in reset
only because the d_cosim wrapper forces EN low over its first picoseconds. Logic on a rising VIN
would power up in unknown states and see no falling edge of EN, so tying EN to VIN needs a
power-on reset (a VIN detector that holds the logic's EN low until VIN is in range). That block is
not built; signoff/pending lists it and the datasheet asks for EN low until VIN is in range.

Reference ahead of the supply
-----------------------------

On the supply ramp the 0.9 V reference is up from t = 0, and VOUT reaches 0.44 V while VIN is only
0.20 V at tt (up to 0.23 V above VIN at tt, 0.17 V at ss_cold, 0.18 V at ff_hot). With VIN under
REF the SHORT and RUN switches cannot turn off, so REF drives FB and, through the run switch, the
divider and VOUT. Nothing is damaged at these levels, but a rail that must stay at 0 V until VIN is
up needs REF to follow VIN, or switches whose gates do not depend on VIN. The datasheet gives the
condition. When the loop closes from a discharged rail VOUT peaks at 1.273 / 1.268 / 1.269 V at
tt / ss_cold / ff_hot in the steady start-up of the CI run of 46f9177 before it settles; no row covers that
overshoot.

Loop gain by double injection
-----------------------------

The loop bench broke the loop between FB_TAP and FB_RUN and drove FB_RUN from an ideal source. The
divider's Thevenin resistance (2.6 to 3.3 kOhm) then no longer fed the capacitance at FB (the
large gates of the self-cascode pair), so the loop gain left out most of the 5 to 12 ns lag from
VOUT into FB: about half of it at ss_cold and nine tenths at ff_hot, where the run switch's own
resistance is small. The model, whose loop now carries that lag, sat 3 to 4 degrees below the
bench. The loop bench now injects a voltage and then a current at the same break and combines
them (Middlebrook's double injection, benches/loop_injection.inc), which is not loaded by either
side. At no load the margin is 52.6 / 52.4 / 53.2 degrees at tt / ss_cold / ff_hot, against
55.7 / 56.4 / 55.5 degrees from the voltage injection alone, and 10 mA keeps over 95 degrees (CI run of 101f671).

``signoff sim review/crossings.toml loop`` at the crossings (commit c764cfb) then gave 47.7 degrees
at no load at ss, -40 C, 1.6 V with low passives, under the phase_margin row's 50 degrees; every
other crossing keeps 50.7 degrees or more. In a scratch copy the nulling resistor was drawn at
7.8 kOhm (L = 35) and at 13.3 kOhm (L = 60) in place of 10 kOhm: the first gave 45.7 degrees at
that crossing and 49.9 at tt, the second 46.5 there and 45.0 at ss_cold, and PSRR at 100 kHz
moved by under 0.1 dB. The resistor stays at 10 kOhm, and the crossing is listed (pm_crossings).
A larger Miller capacitor would buy margin at the cost of the PSRR crossings, which are already
listed.

Model amplifier's mirror and feedback lag
-----------------------------------------

The model's amplifier was a tanh of the pair through one 21 ns lag, and it sank too much too
early: on a 0.15 V step of FB with OUT held the core sinks 8.8 uA within 10 ns and then creeps to
12.5 uA at 200 ns. The creep is the mirror. The FB-side current charges the DIODE node, whose
capacitance (the two 160/2 pfet gates and the trim DAC, 2.5 pF at tt) is read from the mirror's
pole in the AC run, and in weak inversion its time constant is C n Ut over the diode current, so
it grows as the FB side turns off. The model now has that node with the diode law fitted from
V(DIODE) in the DC sweep, the tail and trim currents from two operating points, the lag from VOUT
into FB (6.0 ns at tt, 11.8 ns at ss_cold, 4.9 ns at ff_hot, benches/model_feedback.sp) and the
0.37 pF that the closed tgate, the pullup and the comparator hang on OUT (benches/model_pass.sp).
Each was fitted from its block bench, and each step was run through the model bench at all three
corners, the last in the CI run of 101f671 and the others in a working copy before it:

.. list-table::
   :header-rows: 1

   * - Model
     - Undershoot, model against transistors (tt / ss_cold / ff_hot)
     - Agreement
   * - One lag (CI run of 2ffcc54)
     - 129.8 / 108.8 / 156.4 against 162.4 / 125.1 / 184.7 mV
     - 20.04 / 13.03 / 15.33 %
   * - Mirror node, diode law, tail and trim currents
     - 135.7 / 108.8 / 162.0 mV
     - 16.39 / 13.05 / 12.27 %
   * - Then the lag from VOUT into FB
     - 142.5 / 118.6 / 167.2 mV
     - 12.26 / 5.24 / 9.50 %
   * - Then the capacitance on OUT (kept)
     - 147.5 / 122.4 / 172.6 mV
     - 9.14 / 2.17 / 6.57 %

A lag on the pair's input voltage before the tanh, tried at tt only, gave 146.1 mV and moved the
source current at 10 ns further from the core's, so it was not kept. The step check of the model
bench still shows the first 10 ns short: the model sinks 4.9 uA where the core sinks 8.8 uA at tt,
and the 200 ns figure agrees within 2 %. The core's REF side answers a large step faster than its
small-signal lag, probably through the tail node.

The model's gain margin at 10 mA stays 4.7 to 6.3 dB above the transistors' in the CI run of
101f671, and 0.9 to 1.0 dB below it at no load. The core's
transconductance above 10 MHz has more excess phase from the mirror and the tail than the fitted
lags give, and the model has no tgate resistance (0.7 dB). A fit of two poles and a right-half-plane
zero over 1 to 60 MHz moved it toward the transistors but lowered the model's undershoot, so it was
not kept.

Loop ringing between the named loads
-------------------------------------

The loop bench ran only at no load and at 10 mA, with a resistor as the load, and the crossings
run left out slow transistors at -40 C and 2.0 V. Between those loads the loop had almost no margin.
benches/loop_sink.sp now breaks the loop at VOUT by double injection, between the pass device's
drain with the rail and a current sink, and everything that senses VOUT (the divider's top, on the
new port DIV_TOP of huldo_analog, and the reducers' input). On the circuit of 3a07a1d at ss, -40 C,
2.0 V it gave 16.3 / 18.8 / 25.6 degrees of phase margin and 1.14 / 1.03 / 1.14 dB of gain margin
at 1 / 1.5 / 2 mA, and 120 mismatch samples at 1.5 mA (``make review-loop-mismatch`` with that
circuit) gave -12.7 to 37.6 degrees, six samples below zero, and -0.85 to 1.86 dB.

Cause. Above the nulling zero (10 kOhm with 7.2 pF, near 2.2 MHz) the Miller branch acts as the
resistor, so the loop gain flattens at the amplifier's transconductance times the divider ratio times
that resistor, which is the crossover frequency over the zero frequency, just above unity. There the
pass gate (about 3.2 pF at 1.5 mA, 2 pF of it the pass device, from an AC probe of the GATE node in
a scratch copy) and the 100 pF rail form a resonance through the resistor, near the square root of
gm2 over Rz CL Cg, about 12 MHz at 1.5 mA, with little damping, so the last unity crossing falls
where the phase is near -180 degrees. At no load the pass device's gm is small and its output pole
lies below the crossover, which is what the zero was placed to cancel; at 10 mA the pass device's
output conductance (12 mS) damps the pair. With BOOST_EN held low the loop gain hardly moves, so the
reducers are not the cause.

Attempts, each a scratch copy with the pass cell as a schematic carrying its extracted wiring
capacitances and every other drawn block extracted, judged by the no-load margin at ss_cold, 1.6 V
and the worst gain margin from 0.3 to 5 mA at ss, -40 C, 2.0 V:

.. list-table::
   :header-rows: 1

   * - Change
     - No-load margin
     - Worst gain margin, 0.3 to 5 mA
   * - None
     - 53.5 deg
     - 1.0 dB
   * - Nulling resistor 7.8 kOhm (L = 35)
     - 53.5 deg
     - 3.2 dB
   * - Direct share of 0.5 / 0.8 / 1.2 pF from GATE to VOUT, 2400 um pass device, total kept
     - 50.9 / 49.5 / 47.8 deg
     - 4.9 / 6.4 / 7.9 dB
   * - 1 pF across the nulling resistor instead
     - 45.9 deg
     - 5.4 dB
   * - Pass device of 1800 / 1200 um, no share
     - 55.7 / 58.3 deg
     - 0.9 / 0.9 dB
   * - Pass device of 900 um with a 0.8 pF share (and the tgate at 8 um in that copy)
     - 54.5 deg
     - 6.7 dB, but PSRR 24.7 dB at ss_cold, 1.6 V
   * - Pass device of 1200 um with a 0.8 pF share (kept)
     - 53.1 deg
     - 6.5 dB

The direct share damps the pair through its current, the gate's share of the output slope, which
grows with the pass device's transconductance, so it acts in proportion to the load. Alone it costs
no-load margin, since the part behind the resistor is smaller and the zero moves up. Halving the
pass device (a drain current of 22.6 mA at ss_cold at the lowest gate level, against 10 mA needed)
removes about 1 pF from the gate and gives that margin back. Keeping the total at 7.2 pF keeps the
crossover, so PSRR stays put (25.39 dB at worst against 25.19 dB before).

Two followers of the pass device had to follow it. The undershoot reducer's 2.4 um replica then sensed
twice its intended share of the pass current, and the overshoot side's 36 um knee diode sat at
1/33 of the pass device, so both reducers divided their boost at half the load they were drawn for.
They are now 1.2 um and 18 um (1/1000 and 1/67). With that the loop model's undershoot read 20.4 %
high at ss_cold against the transistors' (``signoff sim signoff/huldo.toml model`` at that corner):
the model divided the reducers' boost by its own pass current, which rises as VOUT falls during a
step, while the replica and the gate-driven device see the pass gate alone. A scratch model step
with the division by the current at the regulated drain voltage gave 118.9 mV against the
transistors' 106.9 mV, and the model now does that (model/huldo_loop.va, with the known-answer case
tests/cases/model_sensed_share.cir). The gap left at ss_cold is in the first tens of nanoseconds:
at 15 ns into a 4 V/us ramp the core's undershoot reducer gives 17.1 uA where the fitted model gives
9.1 uA, and neither more lags nor an exponent on the drive brought the fit closer there.

Runs of the kept cut, commit 46f9177: the current-sink rows give 85.6 / 89.7 / 91.9 degrees and
6.59 / 6.84 / 7.08 dB at 1 / 1.5 / 2 mA (CI run); ``make review-loop-mismatch`` gives 82.6 to 95.3
degrees and 5.05 to 7.81 dB over 120 samples; ``make review-loads`` keeps 69.9 degrees and 6.59 dB
or more at every load from 0.3 to 10 mA for tt, ss and ff at both ends of temperature and supply,
and at no load misses 50 degrees only with slow transistors and low passives (47.1 degrees at
85 C, 1.6 V; 48.7 degrees on the circuit of 3a07a1d), which stays listed (pm_crossings). The core's
gain at 1 mA at ss_cold fell from 46.9 to 46.4 dB, since the smaller pass device puts the gate lower
at a given load.

The turns after the load edges were counted with BOOST_EN held low (``signoff sim signoff/huldo.toml
load_step_1ma load_step_3ma load_step --at boost=0``, with boost=0,1 for the old circuit). On the
circuit of 3a07a1d the loop alone turned 3 / 10 / 2 times after the 1 mA edges and 4 / 5 / 2 times
after the 3 mA edges at tt / ss_cold / ff_hot; with the reducers on, 8 / 9 / 21 and 7 / 11 / 12. On
the kept cut the loop alone turns twice after every edge (three times after the 1 mA edges at
ss_cold), and with the reducers on 7 / 3 / 10, 5 / 3 / 11 and 4 / 3 / 7 after the 1, 3 and 10 mA
edges, so the turns the extrema rows still count are the reducers' bursts.

Two failures met while redrawing layout/pass.tcl, each found by ``signoff run signoff/pass.toml``
on a draft: the direct share first stood 0.84 um above the Miller capacitor on a joined bottom
plate, and KLayout's deck reported capm.2b (bottom plates of two capacitors at least 1.2 um apart);
the share then moved to the free corner left of the halved row, which also cut the cell from
8,104 to 6,632 um2. In that move the script kept the old share's place by mistake while routing
GATE's metal4 to the new one, and LVS found the share's top plate on a net of its own; the share's
placement was rewritten.
