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
otherwise the run is ``signoff run signoff/huldo.toml`` and ``signoff run signoff/huldo_core.toml``
of commit 7251d4e on 2026-12-24, called "the sign-off run" here. Its table of rows calls every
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
47 to 52 dB over the corners at 1 mA of load (43.7 dB at 10 mA at ss_cold) without a bias line. The trim DAC steers 31 unit currents between OUT and DIODE. The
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
clean in Magic and in the kit's KLayout deck, LVS matched (83 devices, 15 ports), 37,889 um2,
2,248 fF of wiring capacitance, and an open-loop DC gain of 46.9 dB at ss_cold, 51.8 dB at tt and
52.3 dB at ff_hot against the 46 dB that the output error needs.

Undershoot and overshoot miss their 60 mV by a factor of two to three, and the output turns more
than twice beyond 6 mV after each edge. These rows stay open after three recorded design attempts
(doc/design_notes.rst, load-step attempts). An integrator who needs the 60 mV must add charge on
the rail: the model's frame below gives the droop to expect.

Quiescent current
-----------------

The no-load current at tt is 108.5 uA from the transistor run, in which the logic runs in d_cosim
and draws nothing. The logic's own current at 2 MHz after READY is 1.58 uA (2.85 uW at the tt,
25 C, 1.8 V Liberty, from OpenSTA's power report of the routed block in the flow bench of the
sign-off run, with the clock running and the data inputs at rest), so the total is 110.1 uA against
120 uA. The higher activity during the 18 us of calibration was not estimated.

Load steps
----------

The load bench steps 0 to 10 mA and back with 0.3 us edges into the 100 pF rail (extracted core,
the sign-off run). The shaded band is the specification's 60 mV.

.. image:: load_edges.png

Loop gain and supply rejection
------------------------------

The loop is broken at the divider tap. At no load the crossover lies at 1.68 MHz at tt and
1.48 MHz at ff_hot (``signoff sim`` runs of the loop bench at commit 935ce7b, the same circuit), with
53.6 degrees of margin at worst (ff_hot). At 10 mA the output pole moves up and the margin is over 100
degrees. PSRR at 100 kHz is 25.6 dB at worst (ff_hot, 1.6 V).

.. image:: loop_gain.png

.. image:: psrr.png

Noise
-----

Output noise density at 10 mA from .noise, with the reference's noise excluded (extracted core,
the sign-off run). Flicker noise of the input pair dominates below a few kilohertz.

.. image:: noise_density.png

Loop model and the readout frame
--------------------------------

The Verilog-A model (model/huldo_loop.va) is fitted at each corner by the model bench from block
benches on the extracted core: the pass device's current law and capacitances, the amplifier's
gain, pole and lag, the undershoot reducer's slope current with its clamp, delay and load sense,
and the input noise. The overshoot reducer gives under 1 uA on its bench, so the model carries
no boost for it. Its undershoot is 13.8 % (ff_hot) to 18.1 % (ss_cold) smaller than the
transistors', against the 20 % allowed, since the transistor undershoot comes in bursts that the
smooth model boost does not follow. Model noise is within 2 % of the transistors' (9.25 against 9.39 uVrms at
tt).

.. image:: model_step.png

The readout frame is 64 lines of 10 us. In each line the 10 mA column load is on for 5 us, with
0.3 us edges, after a 5 us lead-in. On the model the frame's worst droop is 135 mV at tt, 102 mV
at ss_cold and 158 mV at ff_hot, and its worst overshoot 175, 138 and 202 mV. VOUT settles into
6 mV within 0.98 us of every line edge. The droop misses the specification's 60 mV for the same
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
