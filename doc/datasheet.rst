HULDO datasheet
===============

HULDO is a capacitor-free 1.2 V low-dropout regulator for the analog rail of an image-sensor
readout chip, in the SKY130 kit. It runs from 1.6 to 2.0 V and supplies 0 to 10 mA into a 100 pF
rail from -40 to 85 C, with about 10 uVrms of output noise from 100 Hz to 100 kHz. At every
power-up it trims the offset of its error amplifier with a 5-bit successive-approximation search,
so the output lands within 2.5 mV of 1.2 V at every corner. Two RC-differentiator spike reducers
raise the amplifier's drive while the output steps.

Block diagram
-------------

::

                        VIN
                         |
    VREF --+--------> REF|             +--- pullup (HOLD) ---+
           |   +---------+---------+   |                     |
           +-fbswitch--->|FB       |   |                   GATE ---- pass ----+---- VOUT
    FB_TAP -fbswitch---->|  huldo_core OUT --- tgate --------+   Cc, Rz, Cf   |     100 pF rail
           |   |  ea + trim_dac    |                                          |
           |   |  + spike_under    |<--------- VOUT --------------------------+
           |   |  + spike_over     |DIODE                                     |
           |   +----^--------------+---+                                divider 1:3
           |        |                  |                                      |
           |        |     OUT, DIODE --> comparator (StrongARM) -- Q --+   FB_TAP
           |        |                                                  v
           |        +---------- T0..T4 ------------ huldo_cal (2 MHz) <-- EN, CLK
           |                               hold, short, cmp_en, boost_en, ready
    IBIAS --> bias --> NB, PB

The error amplifier is an nfet_01v8_lvt pair with a pfet_01v8 mirror load. Each input device is
a self-cascode, an 80/4 device under a 320/0.5 one on the same gate, which raises the DC gain to
46.4 to 55.3 dB over the corners at 1 mA of load without a bias line (38.3 dB at 10 mA at
ss_cold, listed in signoff/pending as gain_across_load). The trim DAC steers 31 unit currents between OUT and DIODE.
Each spike reducer senses the slope of VOUT through its own MIM capacitor, has a dead zone near
0.2 V/us of slope, and has its gain divided by the pass current:
the undershoot side reads the pass current from a 1/1000 replica of the pass device, and the
overshoot side steers its push away from OUT through a device whose gate is the pass gate itself.
Both stay off until READY. The
pass device is 1200/0.15 pfet_01v8. Its 7.2 pF of MIM Miller capacitance is split: 6.4 pF sit
behind a 10 kOhm res_high_po nulling resistor, and a direct share of 0.8 pF goes straight from the
gate to VOUT. Above the nulling zero the share carries gate current that grows with the pass
current, which damps the loop between no load and a few milliamperes (see Loop gain and supply
rejection). The divider is four res_high_po units, each drawn as two halves in a common
centroid, drawing 76.4 uA at tt. The comparator's input pair is 4/0.4 a side, drawn as a cross-quad.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Value
   * - VIN
     - supply
     - 1.6 to 2.0 V
   * - VSS
     - ground
     - 0 V
   * - VOUT
     - output
     - 1.2 V, 0 to 10 mA, 100 pF rail
   * - VREF
     - input
     - 0.9 V through 1 kOhm. VREF should not rise ahead of VIN, since with VIN below REF the
       feedback switches conduct and REF lifts VOUT (up to 0.53 V while VIN is under 0.5 V at tt).
   * - IBIAS
     - input
     - 5 uA into an NMOS diode
   * - CLK
     - input
     - 2 MHz, 2 ns edges
   * - EN
     - input
     - high enables; each rising edge starts a calibration. EN must stay low until VIN is within
       range, since the logic has no power-on reset. With EN tied to VIN the supply-ramp bench
       starts only because its logic model begins in reset (see Start-up).
   * - READY
     - output
     - high once the loop is closed, 36 clock cycles (18 us) after EN rises

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VIN
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.6 V
     - -40 C
     - high
   * - ff_hot
     - fast
     - 2.0 V
     - 85 C
     - low

PSRR is taken at 1.6, 1.8 and 2.0 V at each corner. The mismatch run has 20 samples at tt with
fixed seeds.

Start-up
--------

While EN is low the logic is in reset and HOLD pulls the pass gate to VIN. The divider then
discharges the rail at tt and ss_cold, but at the fast, hot corner the pass device's leakage holds
it part of the way up: with its gate at VIN the pass stage leaks 53.1 uA into VOUT at 0 V at
ff_hot, and with the divider alone on its drain VOUT rests at 0.34 V (under 2 mV at tt and
ss_cold). Once EN rises and has been synchronised, the logic shorts both amplifier
inputs to VREF, lets them settle for four cycles and tries each trim bit for four cycles, the
comparator deciding in the fourth. It then releases SHORT and HOLD, and raises READY and BOOST_EN
eight cycles later. Every start-up bench begins with VOUT at 0 V, the pass gate at VIN and the
logic in reset. At ff_hot a start-up from 0.34 V, where the leak holds the rail, gives the same
READY time, code and error as one from 0 V. Calibration ends 17.5 us after EN at every corner, and the start-up
at tt is below (extracted blocks, logic in d_cosim). When the loop closes VOUT peaks at about 1.27 V
before it settles.

.. image:: startup_tt.png

A second bench ramps VIN from 0 to the corner's supply in 10 us with EN tied to VIN, the bias
current following VIN and the reference and clock present from the start. READY comes 22.0 /
23.0 / 21.5 us after the ramp starts at tt / ss_cold / ff_hot. The search ends at code 16 at tt
and ss_cold, as in the steady start-up, and at code 15 at ff_hot, where the trimmed error is
1.54 mV against the steady start-up's 2.47 mV at code 16, so the code can differ by one from the
steady start-up's. The logic leaves reset halfway up the
ramp and starts its search at 7.5 / 8.5 / 7.0 us, with VIN at 1.35 / 1.36 / 1.40 V, so the first
trim bit is tried before VIN has settled.
While VIN is under 0.5 V the reference lifts VOUT to 0.53 / 0.42 / 0.44 V through the feedback
switches, which cannot turn off with VIN below REF. The bench starts in reset only because the
logic's simulation model does, and silicon logic would need a power-on reset to be safe with EN
tied to VIN. Until one is built, keep EN low until VIN is in range.

Results
-------

.. include:: results_table.rst

At the three corners the search ends at code 16, the code that the untrimmed bench holds, so
the error before trim equals the error after it. Each trial of the search is strobed before OUT
minus DIODE has fully settled, so the search can end one or two codes from the code at which OUT
meets DIODE. One code moves VOUT by 0.84 / 0.70 / 0.93 mV at tt / ss_cold / ff_hot near code 16.
In the mismatch run 17 of the 20 samples end at
code 16 and three at code 17: in two of those the error falls (from 1.92 to 1.05 mV and from 1.26
to 0.93 mV) and in the third it rises from 1.11 to 1.94 mV, because the trim nulls the offset
where OUT meets DIODE during calibration while the error is read at no load and at 10 mA
(signoff/pending, trim_residue). Over the 20 samples the trimmed error spreads from 0.83 to
3.93 mV.

Each drawn block on its own, with its area, wiring capacitance and row, is in Drawn blocks below;
each ends in SIGNOFF PASS in its own configuration.

Undershoot and overshoot miss their 60 mV by a factor of two to three, and the output turns more
than twice beyond 6 mV after each edge. These rows stay open after six recorded design attempts
(doc/attempts, and doc/design_notes.rst, load-step attempts). An integrator who needs the 60 mV
must hold the rail up with charge of its own during the first hundred nanoseconds of a step.
Size it from the transistor figures, 139.1 / 106.9 / 162.0 mV at tt / ss_cold / ff_hot for 10 mA
in 0.3 us, and not from the loop model, whose undershoot reads 0.7 % low, 11.3 % high and 2.6 % low
(138.1 / 118.9 / 157.8 mV). As a first estimate, not simulated, the charge that the rail loses at
ff_hot, 100 pF times 162.0 mV, held to 60 mV needs about 270 pF on the rail in all. Extra capacitance
also lowers the output pole, so the loop margin at no load must be checked again with it.

Quiescent current
-----------------

The no-load current at tt is 107.6 uA from the transistor run, in which the logic runs in d_cosim
and draws nothing. The logic's own current at 2 MHz after READY is 1.58 uA (2.85 uW at the tt,
25 C, 1.8 V Liberty, from OpenSTA's power report of the routed block in the flow bench, with the
clock running and the data inputs at rest), so the total is 109.2 uA against 120 uA. The higher activity during the 18 us of calibration was not estimated.

Load steps
----------

The load bench steps 0 to 10 mA and back with 0.3 us edges into the 100 pF rail (extracted blocks).
The shaded band is the specification's 60 mV.

.. image:: load_edges.png

The same bench with steps of 1 and 3 mA gives 60.5 / 46.8 / 82.9 mV and 89.6 / 67.2 / 102.2 mV of
undershoot and 61.5 / 51.4 / 64.2 mV and 86.7 / 76.9 / 92.7 mV of overshoot at tt / ss_cold /
ff_hot. After every step VOUT settles with no ripple, but it turns beyond 6 mV of its final level
7 / 3 / 10 times after the 1 mA edges, 5 / 3 / 11 times after the 3 mA edges and 4 / 3 / 7 times
after the 10 mA edges. With BOOST_EN held low the same edges turn twice at every corner (three
times after the 1 mA edges at ss_cold), so the turns beyond those are the reducers', which fire
in bursts; the extrema rows stay open (doc/attempts). The loop itself rang longer before it was
damped between the named loads: on the circuit of 3a07a1d with BOOST_EN low the 1 mA edges turned
3 / 10 / 2 times and the 3 mA edges 4 / 5 / 2 times (doc/design_notes.rst, Loop ringing between
the named loads). On a line step of VIN from 1.6 to 2.0 V in 1 us and back the reducers add 0.03 /
1.54 / under 0.01 mV to VOUT's deviation at tt / ss_cold / ff_hot, since the undershoot side holds
its input from VIN; that row is open too. VOUT moves by at most 0.31 mV when BOOST_EN falls.

Loop gain and supply rejection
------------------------------

The loop is broken at the divider tap and measured by double injection, a voltage and then a
current injected at the break, so that neither the divider's 3 kOhm nor the gates at FB load the
result. The load is a resistor that draws the load current. At no load the crossover lies at
1.61 / 1.95 / 1.43 MHz at tt / ss_cold / ff_hot, with 52.6 / 53.1 / 53.1 degrees of phase margin
and 15.3 / 11.9 / 17.2 dB of gain margin. At 10 mA the output pole moves up: the phase margin is
102.1 / 95.5 / 96.8 degrees and the gain margin 14.1 / 12.7 / 15.8 dB. A current-sink load has no
conductance to damp the output, so it leaves less margin than the resistor.

Between the named loads the loop keeps least margin with slow transistors at -40 C and 2.0 V. The
loop_sink bench breaks the loop at VOUT, between the pass device's drain with the rail and a current
sink, and the divider's top with the reducers' input. There it gives 85.6 / 89.7 / 91.9 degrees and
6.59 / 6.84 / 7.08 dB at 1 / 1.5 / 2 mA, and 82.6 degrees and 5.60 dB at worst over 20 mismatch
samples at 1.5 mA. ``make review-loads`` runs the same bench at every load from 0 to 10 mA, for each
process at both ends of temperature and supply: every load from 0.3 mA keeps 69.9 degrees and
6.59 dB or more. At no load with slow transistors and low passives the margin falls to 47.1
degrees at 85 C, 1.6 V, which signoff/pending lists (pm_crossings).

PSRR at 100 kHz is 25.39 dB at worst (ff_hot, 1.6 V). Outside the locked corners PSRR misses
25 dB at 85 C with slow transistors at every supply (24.27 / 24.37 / 24.45 dB at 1.6 / 1.8 / 2.0 V
with high passives) and with typical transistors at 1.6 V (24.84 dB, against 25.01 and 25.10 dB at
1.8 and 2.0 V), and falls to 23.64 dB at ff, 85 C with high passives; signoff/pending lists these
(psrr_crossings).

.. image:: loop_gain.png

.. image:: psrr.png

Noise
-----

Output noise density at 10 mA from .noise, with the reference's noise excluded (extracted blocks):
9.39 / 8.07 / 10.76 uVrms from 100 Hz to 100 kHz at tt / ss_cold / ff_hot. Flicker noise of the input pair
dominates below a few kilohertz.

.. image:: noise_density.png

Loop model and the readout frame
--------------------------------

The Verilog-A model (model/huldo_loop.va) is fitted at each corner by the model bench from block
benches on the extracted blocks: the pass device's current law and capacitances, the capacitance
that the tgate, pullup and comparator add at the pass gate, the lag from VOUT into FB, the
amplifier's pair with its tail, lag and mirror (the DIODE node's capacitance and diode law) and
the trim current, both reducers' slope currents with their dead zone, clamp, lag and division by
the pass current (taken, as the reducers sense it, from the pass gate at the regulated output), and the amplifier's input noise from a bench of the core alone. The model then
runs its own load step, .noise and loop gain, and the model bench prints each beside the
transistors' at the same corner:

.. list-table:: Model against the extracted blocks, CI run of 46f9177
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Undershoot, 0 to 10 mA in 0.3 us, model / transistors (mV)
     - 138.1 / 139.1
     - 118.9 / 106.9
     - 157.8 / 162.0
   * - Overshoot, model / transistors (mV)
     - 128.0 / 124.2
     - 118.6 / 116.3
     - 135.7 / 137.1
   * - Output noise at 10 mA, model / transistors (uVrms)
     - 9.34 / 9.39
     - 8.18 / 8.07
     - 10.68 / 10.76
   * - Phase margin at no load, model / transistors (deg)
     - 54.3 / 52.6
     - 54.3 / 53.1
     - 53.4 / 53.1
   * - Gain margin at no load, model / transistors (dB)
     - 14.3 / 15.3
     - 10.7 / 11.9
     - 16.2 / 17.2
   * - Phase margin at 10 mA, model / transistors (deg)
     - 101.6 / 102.1
     - 97.5 / 95.5
     - 96.2 / 96.8
   * - Gain margin at 10 mA, model / transistors (dB)
     - 17.9 / 14.1
     - 15.1 / 12.7
     - 20.4 / 15.8
   * - Amplifier sink 10 ns into a 0.15 V step of FB, model / transistors (uA)
     - 5.0 / 8.8
     - 5.3 / 10.2
     - 4.5 / 8.3
   * - Amplifier sink 200 ns into that step, model / transistors (uA)
     - 12.4 / 12.6
     - 12.3 / 12.6
     - 12.2 / 12.5

The agreement row allows the model's undershoot to differ from the transistors' by 20 %; it reads
0.7 % low, 11.3 % high and 2.6 % low. Most of the remaining gap lies in the first tens of
nanoseconds of a large step, where the core's amplifier sinks about twice what the model does and
the undershoot reducer rises faster than the model's lags (doc/design_notes.rst, Model amplifier's
mirror and feedback lag, and Loop ringing between the named loads). The model's noise is within
1.4 % of the transistors'. Its phase margin sits within 2 degrees of the transistors' at both
loads, and its gain margin at 10 mA reads 2.3 to 4.6 dB high, so the model is not the place to
judge the 10 mA gain margin.

.. image:: model_step.png

The readout frame (model/frame.py) is 32 lines. Each line has a reset phase and a signal phase,
each 1 to 2 us long and each drawing its own current between 2 and 10 mA, from a generator seeded
with 2026, with 0.3 us edges. The columns start from no load 5 us before the first line and return
to it for 10 us of blanking after the last, so the frame has 65 edges in 106 us. Droop, overshoot
and settling are read against the level that the model's own DC sweep gives at the current then
flowing. On the model the frame's worst droop is 132.1 / 111.3 / 151.7 mV at tt / ss_cold / ff_hot, on the
first edge from no load; between lines the worst droop is 24.3 / 19.4 / 30.1 mV. The worst overshoot is
120.1 / 110.1 / 122.1 mV. VOUT settles into 6 mV within 0.87 us of every
edge, before the next one comes, and the blanking shows 0 mV of ripple. The droop
misses the specification's 60 mV for the same reason as the load step.

.. image:: frame_tt.png

Calibration logic
-----------------

The logic (rtl/huldo_cal.sv) passes its self-checking bench in Icarus with 0 failures in 77,070 checks over 1,509 calibrations against a
behavioural amplifier whose gain is 37.1, 46 and 52.6 dB in turn, the range of the extracted core
from the calibration point at ss_cold to 1 mA at ff_hot as it was with the 2400 um pass device, and
its reset test with no unknown output. Calibration runs with OUT isolated from the pass gate, so
the pass device does not set the gain then; the core's gain at 1 mA at ff_hot is now 55.3 dB, and
the bench has not been run at that gain. Routed by the stock OpenROAD flow for sky130hd it has 112 cells in 1,181 um2, no
routing or antenna violation, and 0.22 ns of worst hold slack (fast corner) and 238.7 ns of
worst setup slack (slow corner) with a 5 % derate.

Drawn blocks
------------

Every analog block but the small switches (fbswitch, tgate, pullup) and the bias cell is drawn by
its own hand-written Magic script under layout/, sharing the primitives of layout/primitives.tcl,
and is judged on its own by a configuration of kind analog in signoff/ with one row of its own.
Each picture is drawn by tools/plot_layout.py (``make layout-plot``) from the GDS that the named
script writes with ``make layout``; the figures come from the CI run of 46f9177.

.. list-table::
   :header-rows: 1

   * - Block
     - Drawn by
     - Area
     - Wiring capacitance
     - Own row
     - tt / ss_cold / ff_hot
   * - core (amplifier, trim DAC, both reducers)
     - layout/huldo_core.tcl
     - 40,795 um2
     - 2,457 fF
     - DC gain FB to OUT at 1 mA, at least 46 dB
     - 51.7 / 46.4 / 55.3 dB
   * - pass stage
     - layout/pass.tcl
     - 6,632 um2
     - 926 fF
     - drain current at 0.4 V of drop, gate at 0.35 V, at least 10 mA
     - 73.3 / 22.6 / 110.2 mA
   * - divider
     - layout/divider.tcl
     - 3,260 um2
     - 48.8 fF
     - ratio FB_TAP/VOUT against 0.75, within 0.15 %
     - 0.000 / 0.000 / 0.000 (under 1e-11) %; -0.090 to +0.068 % over 20 mismatch samples at tt
   * - comparator
     - layout/comparator.tcl
     - 159.8 um2
     - 27.0 fF
     - decision on 1 mV at the calibration level, at most 250 ns
     - 0.84 / 189.2 / 0.55 ns

Each block is DRC clean in Magic's full rules and in the kit's KLayout deck and matches its
schematic in LVS. The core also has the row gate_low: OUT reaches 0.287 / 0.231 / 0.336 V with FB swept
from 0.3 V below REF, under the 0.35 V at which the pass stage's row holds its gate.

.. image:: layout.png

The core (layout/huldo_core.tcl). The rows from the bottom are the input pair (ABBA four times
with dummies), its self-cascode tops, the tail, the mirror, the trim DAC's 4 x 8 unit array and
its switches, and the two reducers with their MIM capacitors.

.. image:: layout_pass.png

The pass stage (layout/pass.tcl). The 60 fingers of 20/0.15 stand in one row on one diffusion,
the gate strapped by a poly bar above and below the row, inside an n-tap ring to VIN and a p-tap
ring to VSS. VIN (below) and VOUT (above) are 10 um buses of metal2 and metal3, good for about
95 mA. The 60 x 53.33 um Miller capacitor stands above the VOUT bus, its bottom plate the bus's
metal3, with the nulling resistor on the substrate to its left. The 20 x 20 um direct share fills
the corner left of the row on the same bottom plate, its top plate reached from the gate's metal2
riser in metal4.

.. image:: layout_divider.png

The divider (layout/divider.tcl). Ten res_high_po_5p73 halves of 33.36 um in one p-tap guard ring,
in the order D B B T B B T B B D: the top unit's two halves (T) and the six halves of the three
lower units (B) share their centroid, and a dummy (D) stands at each end. Every head has the same
stub up to a metal3 pad; the series links run on metal3 above and below the row.

.. image:: layout_comparator.png

The comparator (layout/comparator.tcl). From the bottom: the clocked tail, the input pair as a
cross-quad of two rows of 2/0.4 halves, the latch NMOS, and the n-well with the latch and reset
PMOS and the equaliser, every shape of the latch mirrored about the pair's axis; the inverters
and the set-reset NORs stand beside the latch, one of each on either side.

Extracted blocks against schematics
-----------------------------------

Every row of signoff/huldo.toml as it then stood, worst per corner, with the pass stage, divider and
comparator as schematics carrying estimated wire loads (CI run of a86d0b7, the core already
extracted) and with them drawn and extracted (CI run of 7829f4a). Both runs are of the circuit
before the loop was damped between the named loads, with the 2400 um pass device and no direct
share, so the table shows what drawing the blocks changed, not the present figures. No row moved by
more than its margin. The larger moves
are explained in doc/design_notes.rst, Extracted blocks against the schematics. The table is typed
out by tools/extraction_table.py: run ``bash .ci/run`` in a fresh clone of each commit, then
``make extraction-table BEFORE=CLONE_A/build/signoff/huldo/spec/values.csv BEFORE_RUN="CI run of
a86d0b7" RUN="CI run of 7829f4a" SPEC=CLONE_B/build/signoff/huldo/spec``, with CLONE_A and CLONE_B
the clones of a86d0b7 and 7829f4a.

.. include:: extraction_table.rst

Runs and tools
--------------

Every figure in this datasheet, its curves and its results table comes from the CI run of commit 46f9177 on 2026-12-25
(``bash .ci/run`` in a fresh clone with an empty HOME, which runs ``signoff run`` on
signoff/huldo.toml and on the configurations of the drawn blocks: huldo_core.toml, pass.toml,
divider.toml and comparator.toml), unless a figure names another run. "Extracted blocks" means the
core (amplifier, trim DAC and both reducers), the pass stage, the divider and the comparator as
drawn, each extracted by Magic with its wiring capacitance, and the small switches and the bias
cell as schematics. signoff's own table of rows calls every regulator figure "on the schematic",
although each bench simulated the blocks extracted by Magic; signoff/pending lists that as a tool
item.

The curves are drawn by tools/plot_datasheet.py and the results table is typed out by
tools/datasheet_table.py, both run by ``make datasheet-plots RUN="..."`` from the run folders that
a whole ``signoff run signoff/huldo.toml`` leaves in build/signoff/huldo/spec.
