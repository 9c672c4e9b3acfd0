HULDO datasheet
===============

HULDO is a capacitor-free 1.2 V low-dropout regulator for the analog rail of an image-sensor
readout chip, in the SKY130 kit. It runs from 1.6 to 2.0 V and supplies 0 to 10 mA into a 100 pF
rail from -40 to 85 C, with about 10 uVrms of output noise from 100 Hz to 100 kHz. At every
power-up it trims the offset of its error amplifier with a 5-bit successive-approximation search,
so the output lands within 3 mV of 1.2 V at every corner. Two RC-differentiator spike reducers
raise the amplifier's drive while the output steps.

Every figure below names the run that made it and says whether it comes from the extracted core
(the amplifier, trim DAC and both reducers as drawn, with their wiring capacitance, and the other
blocks as schematics), from the schematic, from the loop model or from the logic. Unless stated
otherwise the run is the CI run of commit 2ffcc54 on 2026-12-25 (``bash .ci/run`` in a fresh clone
with an empty HOME, which runs ``signoff run`` on signoff/huldo.toml and signoff/huldo_core.toml),
called "the sign-off run" here. Its table of rows calls every
regulator figure "on the schematic", although each bench simulated the core extracted by Magic;
signoff/pending lists that as a tool item.

Block diagram
-------------

::

                        VIN
                         |
    VREF --+--------> REF|             +--- pullup (HOLD) ---+
           |   +---------+---------+   |                     |
           +-fbswitch--->|FB       |   |                   GATE ---- pass ----+---- VOUT
    FB_TAP -fbswitch---->|  huldo_core OUT --- tgate --------+   Cc, Rz       |     100 pF rail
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
46.9 to 52.6 dB over the corners at 1 mA of load without a bias line (43.7 dB at 10 mA at ss_cold
in an earlier run, listed in signoff/pending as gain_across_load). The trim DAC steers 31 unit currents between OUT and DIODE.
Each spike reducer senses the slope of VOUT through its own MIM capacitor, has a dead zone near
0.2 V/us of slope, and has its gain divided by the pass current:
the undershoot side reads the pass current from a 1/1000 replica of the pass device, and the
overshoot side steers its push away from OUT through a device whose gate is the pass gate itself.
Both stay off until READY. The
pass device is 2400/0.15 pfet_01v8 with a 7.2 pF MIM Miller capacitor and a 10 kOhm res_high_po
nulling resistor, and the divider is four res_high_po units drawing 80 uA.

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
     - 0.9 V through 1 kOhm
   * - IBIAS
     - input
     - 5 uA into an NMOS diode
   * - CLK
     - input
     - 2 MHz, 2 ns edges
   * - EN
     - input
     - high enables; each rising edge starts a calibration. EN must stay low until VIN is within
       range, since the logic has no power-on reset.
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

While EN is low the pass gate is pulled to VIN and VOUT discharges through the divider. Once EN
rises and has been synchronised, the logic shorts both amplifier inputs to VREF, lets them settle
for four cycles and tries each trim bit for four cycles, the comparator deciding in the fourth.
It then releases SHORT and HOLD, and raises READY and BOOST_EN eight cycles later. The start-up at
tt in the sign-off run (extracted core, logic in d_cosim) is below. Calibration ends 17.5 us after
EN at every corner.

.. image:: startup_tt.png

Results
-------

.. include:: results_table.rst

The drawn core on its own (``signoff run signoff/huldo_core.toml`` in the sign-off run): DRC
clean in Magic and in the kit's KLayout deck, LVS matched (89 devices, 15 ports), 40,795 um2,
2,467 fF of wiring capacitance, and an open-loop DC gain of 46.9 dB at ss_cold, 51.8 dB at tt and
52.6 dB at ff_hot against the 46 dB that the output error needs.

Undershoot and overshoot miss their 60 mV by a factor of two to three, and the output turns more
than twice beyond 6 mV after each edge. These rows stay open after six recorded design attempts
(doc/attempts, and doc/design_notes.rst, load-step attempts). An integrator who needs the 60 mV must add charge on
the rail: the model's frame below gives the droop to expect.

Quiescent current
-----------------

The no-load current at tt is 107.6 uA from the transistor run, in which the logic runs in d_cosim
and draws nothing. The logic's own current at 2 MHz after READY is 1.58 uA (2.85 uW at the tt,
25 C, 1.8 V Liberty, from OpenSTA's power report of the routed block in the flow bench of the
sign-off run, with the clock running and the data inputs at rest), so the total is 109.2 uA against
120 uA. The higher activity during the 18 us of calibration was not estimated.

Load steps
----------

The load bench steps 0 to 10 mA and back with 0.3 us edges into the 100 pF rail (extracted core,
the sign-off run). The shaded band is the specification's 60 mV.

.. image:: load_edges.png

The same bench with steps of 1 and 3 mA gives 63.7 / 45.1 / 98.0 mV and 98.6 / 81.8 / 110.8 mV of
undershoot and 64.2 / 53.9 / 61.3 mV and 87.6 / 76.5 / 95.3 mV of overshoot at tt / ss_cold /
ff_hot. After every step VOUT settles with under 0.002 mV of ripple, but it crosses the 6 mV band
7 to 24 times on the way, because both reducers fire in bursts; those extrema rows stay open
(doc/attempts). On a line step of VIN from 1.6 to 2.0 V in 1 us and back the reducers add
1.32 / 3.27 / 0 mV to VOUT's deviation at tt / ss_cold / ff_hot, since the undershoot side holds its
input from VIN; that row is open too. VOUT moves by at most 0.24 mV when BOOST_EN falls.

Loop gain and supply rejection
------------------------------

The loop is broken at the divider tap. At no load the crossover lies at 1.65 MHz at tt, 2.09 MHz at
ss_cold and 1.43 MHz at ff_hot, with 55.5 degrees of margin at worst (ff_hot). At 10 mA the output
pole moves up and the margin is over 100 degrees. PSRR at 100 kHz is 25.6 dB at worst (ff_hot,
1.6 V). Outside the locked corners PSRR falls to 23.9 dB at ff, 85 C, 2.0 V with high passives
(doc/design_review.rst, Crossings), which signoff/pending lists.

.. image:: loop_gain.png

.. image:: psrr.png

Noise
-----

Output noise density at 10 mA from .noise, with the reference's noise excluded (extracted core,
the sign-off run): 9.39 / 8.09 / 10.76 uVrms from 100 Hz to 100 kHz at tt / ss_cold / ff_hot.
Flicker noise of the input pair dominates below a few kilohertz.

.. image:: noise_density.png

Loop model and the readout frame
--------------------------------

The Verilog-A model (model/huldo_loop.va) is fitted at each corner by the model bench from block
benches on the extracted core: the pass device's current law and capacitances, the amplifier's
gain, pole and lag, both reducers' slope currents with their dead zone, clamp, lag and division by
the pass current, and the input noise. Its undershoot is 20.04 / 13.03 / 15.33 % smaller than the
transistors' at tt / ss_cold / ff_hot, against the 20 % allowed, so the row misses at tt and is
listed: the model's amplifier reaches its sinking current along one small-signal lag, where the
transistors give part of it at once and the rest over about 200 ns (doc/design_notes.rst, Model of
the rebuilt reducers). Its overshoot is within 1.6 to 2.8 % of the transistors'. The model's noise
figure, 9.25 against 9.39 uVrms at tt, comes from the fitted noise density, not from a noise run
of the model.

.. image:: model_step.png

The readout frame is 64 lines of 10 us. In each line the 10 mA column load is on for 5 us, with
0.3 us edges, after a 5 us lead-in. On the model the frame's worst droop is 130 mV at tt, 109 mV
at ss_cold and 156 mV at ff_hot, and its worst overshoot 123, 112 and 139 mV. VOUT settles into
6 mV within 0.88 us of every line edge. The droop misses the specification's 60 mV for the same
reason as the load step.

.. image:: frame_tt.png

Calibration logic
-----------------

The logic (rtl/huldo_cal.sv) passes its self-checking bench in Icarus with 0 failures in 25,694
checks over 503 calibrations, and its reset test with no unknown output. Routed by the stock
OpenROAD flow for sky130hd it has 112 cells in 1,181 um2, no routing or antenna violation, and
0.22 ns of worst hold slack (fast corner) and 238.7 ns of worst setup slack (slow corner) with a
5 % derate. These figures are from the logic and flow benches of the sign-off run.

Drawn core
----------

.. image:: layout.png

The rows from the bottom are the input pair (ABBA four times with dummies), its self-cascode tops,
the tail, the mirror, the trim DAC's 4 x 8 unit array and its switches, and the two reducers with
their MIM capacitors. The picture is drawn by tools/plot_layout.py from ``make layout``.

Plots
-----

The curves are drawn by tools/plot_datasheet.py and the results table is typed out by
tools/datasheet_table.py, both run by ``make datasheet-plots RUN="..."`` from the run folders
that a whole ``signoff run signoff/huldo.toml`` leaves in build/signoff/huldo/spec.
