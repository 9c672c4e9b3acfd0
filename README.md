# HULDO

HULDO is a capacitor-free 1.2 V low-dropout regulator for the analog rail of an image-sensor
readout chip, on the SKY130 kit. It runs from 1.6 to 2.0 V, supplies 0 to 10 mA into a 100 pF
rail from -40 to 85 C, and is designed for low output noise. At every power-up it trims its own
error-amplifier offset with a 5-bit successive-approximation search, and two RC-differentiator
spike reducers raise a tail current of the amplifier while the output steps (dynamic biasing).
The undershoot reducer's current is the tail of an extra REF-side input device whose drain pulls
the pass gate down, and the overshoot reducer pushes the gate up through a mirror of its own, so
the main pair's tail and gain stay put.

```
                      VIN
                       |
  VREF --+--------> REF|             +--- pullup (RUN) ----+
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
         |        +---------- T0..T4 ------------ huldo_cal (2 MHz, d_cosim) <-- EN, CLK
         |                               hold, short, cmp_en, boost_en, ready
  IBIAS --> bias --> NB, PB
```

## Results

Figures from `signoff run signoff/huldo.toml` as `bash .ci/run` made it on 2026-12-24 in a
fresh clone of commit f957460 with an empty HOME (8 cores, 5 min 54 s
for the whole CI run, both configurations); later commits change only documents. Every regulator row now
simulates the core (amplifier, trim DAC and both reducers) as extracted from its drawn layout
(layout/huldo_core.tcl, capacitance only); the other leaf cells are still schematics with the logic
in d_cosim. "Schematic" is the figure of the CI run of commit 66070f1, before the core was drawn
and before the reducers' 31 x 31 um coupling capacitor became two 22 x 22 um halves. The loop model's figures are in
its own section below, and not in this table. Margin is the distance from the worst extracted
figure to the limit.

| Row | Limit | Extracted, worst | Where | Schematic | Change | Margin | Status |
|---|---|---|---|---|---|---|---|
| Output error after start-up, typical | at most 12 mV | 4.09 mV | tt | 3.27 mV | +0.82 mV | 7.91 mV | met |
| Output error after start-up, every corner | at most 12 mV | 5.96 mV | ff_hot | 5.11 mV | +0.85 mV | 6.04 mV | met |
| Output error after trim, 0 to 10 mA | at most 6 mV | 5.96 mV | ff_hot | 5.11 mV | +0.85 mV | 0.04 mV | met |
| Output error after trim, 20 mismatch samples | at most 6 mV | 4.65 mV | tt sample 20 | 4.70 mV | -0.05 mV | 1.35 mV | met |
| Output error before trim (code 16) | printed | 3.62 to 5.96 mV | every corner | 3.69 to 5.90 mV | | | measured |
| Output error before trim, 20 mismatch samples | printed | 1.61 to 5.78 mV | tt | 3.02 to 5.42 mV | | | measured |
| Enable to calibration done and output within 1 % | at most 30 us | 17.5 us | every corner | 17.5 us | 0 | 12.5 us | met |
| No-load quiescent current | at most 120 uA | 108.7 uA | tt | 108.6 uA | +0.1 uA | 11.3 uA | met |
| Undershoot, 0 to 10 mA in 0.3 us | at most 60 mV | 175.5 mV | ff_hot | 148.6 mV | +26.9 mV | -115.5 mV | missed, pending |
| Overshoot, 10 to 0 mA in 0.3 us | at most 60 mV | 202.0 mV | ff_hot | 191.3 mV | +10.7 mV | -142.0 mV | missed, pending |
| Undershoot, stretch | at most 40 mV | 175.5 mV | ff_hot | 148.6 mV | | | missed (stretch) |
| Output noise, 100 Hz to 100 kHz, 10 mA | at most 60 uVrms | 11.3 uVrms | ff_hot | 11.3 uVrms | 0 | 48.7 uVrms | met |
| Output noise, stretch | at most 30 uVrms | 11.3 uVrms | ff_hot | 11.3 uVrms | 0 | 18.7 uVrms | met (stretch) |
| PSRR at 100 kHz, 10 mA, 1.6 to 2.0 V | at least 25 dB | 25.86 dB | ff_hot, 1.6 V | 26.0 dB | -0.1 dB | 0.86 dB | met |
| Phase margin, 0 and 10 mA | at least 50 deg | 56.7 deg | ff_hot, no load | 59.0 deg | -2.3 deg | 6.7 deg | met |
| Model undershoot against the transistors | at most 20 % | none | | | | | not built, pending |
| Logic bench failures, unknown outputs after reset | 0 | none | | | | | not built, pending |
| Logic flow violations and slack | 0, at least 0 ns | none | | | | | not built, pending |

The project's own rows:

| Row | Limit | Extracted, worst | Where | Schematic | Margin | Status |
|---|---|---|---|---|---|---|
| Settling after each load edge into 6 mV | at most 2 us | 0.98 us | ff_hot | 0.95 us | 1.02 us | met |
| Settling, 20 mismatch samples | at most 2 us | 0.95 us | tt sample 16 | 0.92 us | 1.05 us | met |
| VOUT extrema beyond 6 mV after each edge | at most 2 | 7 | ss_cold | 7 | -5 | missed, pending |
| Extrema, 20 mismatch samples | at most 2 | 7 | tt sample 15 | 5 | -5 | missed, pending |
| Steady ripple at 10 mA and no load | at most 2 mV | 0 mV | every corner | 0 mV | 2 mV | met |
| Steady ripple, 20 mismatch samples | at most 2 mV | 0 mV | tt | 0 mV | 2 mV | met |
| Undershoot and overshoot, 20 mismatch samples | printed | 148 to 165 mV and 171 to 180 mV | tt | 132 to 145 and 162 to 170 mV | | measured |
| Pass leak at VOUT 1.2 V, share of the divider current | at most 50 % | 7.6 % | ff_hot | 7.6 % | 42.4 % | met |
| Comparator decision on 1 mV at the calibration level | at most 250 ns | 186.5 ns | ss_cold | 186.5 ns | 63.5 ns | met |
| Wrong comparator decisions | 0 | 0 | every corner | 0 | | met |

The drawn core (signoff/huldo_core.toml, kind analog): DRC 0 in Magic's full rules and in the
kit's KLayout deck, LVS matched, area 34,665 um2, wiring capacitance 1,969 fF. Its own row,
the amplifier's open-loop DC gain from FB to OUT with the pass device's gate as load (benches/core_gain.sp),
reads 43.5 dB (ss_cold) to 44.5 dB (tt) on the extracted core against the 46 dB that HULDO architecture, Budgets, DC error
asks, and stays pending. The layout is drawn in doc/layout.png (make layout-plot).

Undershoot and overshoot stay open after three recorded design attempts. The analysis is in
doc/design_notes.rst: a fast linear slope drive oscillates at 10 mA, and one with little rest
current fires in bursts. The extracted core makes both about 11 to 27 mV worse, and the trimmed
error at ff_hot comes within 0.04 mV of its limit (doc/design_review.rst, finding 17). The planted
faults are caught: the isolation gate's two controls swapped in the assembly fail the typical
output-error row, and one input-pair finger drawn on the other side fails LVS. The
start-up at typical is plotted in doc/startup_tt.png, drawn from the first cut's run (commit 45d6222) and not redrawn for the present reducers. Runs outside CI (the crossings of the
specification's ranges, the slope-loop margin and a 200-sample mismatch run) are recorded in
doc/design_review.rst and doc/design_notes.rst; they were made on the schematic core and were not
repeated on the extracted one.

## Calibration logic on sky130hd

The calibration logic (rtl/huldo_cal.sv) goes through the stock OpenROAD flow for sky130hd with
`bash flow/run.sh`, which is also the `flow` bench. Yosys reads the SystemVerilog through its slang
front end, and the flow places and routes the block in a 50 x 50 um core, repairing timing at the
slow (ss, -40 C, 1.6 V) and fast (ff, 100 C, 1.95 V) Liberty together. The flow's own settings are
in flow/config.mk and its constraints in flow/huldo_cal.sdc. OpenSTA then times the routed netlist
with the parasitics that the flow extracts, one corner loaded at a time, with a 5 % derate early and
late. Everything is written under build/flow/ (or the bench's run folder), never in the source tree.

Figures from `signoff sim signoff/huldo.toml flow --corner tt -j 1`, repeated exactly by
`bash flow/run.sh`:

| Figure | Slow | Fast | Worst endpoint |
|---|---|---|---|
| Setup slack | 238.73 ns | 239.60 ns | cmp_en output |
| Hold slack | 0.700 ns | 0.223 ns | enable_sync D |
| Routing DRC and antenna violations | 0 | | |
| Cells (taps and fillers left out) | 112 | | 98 after synthesis |
| Cell area | 1181 um2 | | |
| Flow run time | 90 s on 2 cores | | |

The flow_routed and flow_slack rows are met with these figures. The worst setup path is cmp_en, which
leaves on the falling edge and must settle within the half cycle before the strobe, less its 10 ns
output budget. The worst hold path is the second stage of the enable synchroniser.

| Port | Constraint | Reason |
|---|---|---|
| clk | 500 ns period | 2 MHz from the bench |
| cmp | input delay 0 to 250 ns | the comparator decides within the 250 ns strobe (its decision row), and cannot change before the strobe's own edge |
| en | bounded by one period, no removal check | asynchronous and resolved by the two-stage synchroniser; every other register holds its reset value until enable_sync rises |
| outputs | output delay 0 to 10 ns, 10 fF | kit buffers on VIN into the analog blocks, which sample nothing |
| cmp_en | also 0 ns from the falling edge | must not move before CLK has fallen at the strobe gate |

Port delays count from the registers' mean clock arrival once the tree is built (the helper of the
sign-off command), so the flow repairs timing after CTS with the SDC read again. Both corners use the
one parasitic extraction that the flow makes, with nominal rules.

The logic's current comes from OpenSTA's power report of the routed block at typical (tt, 25 C,
1.8 V Liberty, the logic being supplied from VIN) with a 2 MHz clock and the data inputs at rest, which
is the state after READY: 2.85 uW, so 1.58 uA. The no-load quiescent current at typical is then
108.7 uA without the logic and 110.3 uA with it, against the specification's 120 uA. The higher
activity during the 18 us of calibration was not estimated.

## Loop model

The Verilog-A loop model (model/huldo_loop.va, built by `make model`) carries the error amplifier
(pair, tail, one lag, output conductance and capacitance), the pass device's current law from weak
into strong inversion with its gate capacitances, the Miller branch, the divider, both spike
reducers as lagged slope currents with their clamp and load sense, and white and flicker noise at
the amplifier input. The model bench fits it at each corner from block benches on the extracted
core (`signoff sim signoff/huldo.toml model --corner tt -j 1 --samples 0`, about 60 to 80 s on one
thread) and compares its load step with the transistors'. It also runs one readout frame of 64
lines of 10 us, each with the 10 mA column load on for 5 us and 0.3 us edges.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| Undershoot, transistors (extracted core) | 154.1 mV | 118.6 mV | 175.5 mV | |
| Undershoot, model | 127.4 mV | 97.7 mV | 149.8 mV | |
| Model against transistors | 17.3 % | 17.6 % | 14.6 % | at most 20 % |
| Frame droop, model | 127.4 mV | 97.8 mV | 149.8 mV | at most 60 mV (missed, pending) |
| Frame overshoot, model | 168.6 mV | 133.2 mV | 195.7 mV | printed |
| Frame settling into 6 mV, model | 0.93 us | 0.80 us | 0.97 us | at most 2 us |

`make model-records` refits at typical and records 10 ms of output noise on the model at 10 mA,
driven by a seeded input-noise record shaped from the fitted density.

## Ports

| Port | Direction | Value |
|---|---|---|
| VIN | supply | 1.6 to 2.0 V |
| VSS | ground | 0 V |
| VOUT | output | 1.2 V, 0 to 10 mA, 100 pF rail |
| VREF | input | 0.9 V through 1 kOhm |
| IBIAS | input | 5 uA into an NMOS diode |
| CLK | input | 2 MHz |
| EN | input | high enables; each rising edge resets the logic and starts a calibration. EN must be low whenever VIN is below 1.6 V and may rise only once VIN is within range, since the logic has no power-on reset. |
| READY | output | high once the loop is closed after calibration, 36 clock cycles after EN rises |

The quiescent current above does not include the calibration logic, which runs in d_cosim and
draws nothing in simulation; its share comes from the flow's power report once the flow exists.

## Use

The main job is the start-up of the whole regulator at typical, with the logic in d_cosim:

    make && signoff sim signoff/huldo.toml startup --corner tt --samples 0
    python3 tools/plot_startup.py build/signoff/huldo.sim.startup/spec/startup/tt doc/startup_tt.png

The plot needs matplotlib and numpy (`pip install matplotlib`). Other benches run the same way
by name (untrimmed, load_step, noise, psrr, loop, and the block benches comparator, fbswitch,
leakage, reducer and cosim). `make review-runs`, `make review-crossings`, `make review-margins`
and `make review-mismatch` repeat the design review's runs, which CI does not make; the last
takes about an hour on 8 cores.

The tests are the ones CI runs:

    bash .ci/run

`signoff` is a tool that the project needs: it is the sign-off command of the machine, and CI
runs `signoff run` on each configuration in signoff/ (huldo.toml, the regulator; huldo_core.toml, the drawn core). Only a last line of SIGNOFF PASS is signed
off. Until every part of the specification is built, the run ends in SIGNOFF OPEN, and
signoff/pending lists each open item with its reason.

## Calibration logic bench

The command bench `logic` runs `bash benches/logic/run.sh`, which compiles rtl/huldo_cal.sv with
two Icarus benches in benches/logic/ and prints their figures. It needs no netlist and takes under
a second:

    signoff sim signoff/huldo.toml logic --corner tt -j 1

The self-checking bench drives the logic from a behavioural amplifier, trim DAC and comparator
(huldo_cal_analog.sv). It has a gain of 200, 0.5 mV of input-referred step per code with code 16
balanced, OUT settling with a 195 ns time constant (1.3 MOhm on 0.15 pF) and 1 mV rms of
comparator noise from a fixed seed. Each code is held to a noiseless search on settled OUT, and a
code one away passes only where the residue lies within five sigma of the noise. The cases are
an offset sweep from -10 to +10 mV in eighths of a code, offsets on each code boundary, EN dropping
on every clock edge of a calibration and rising again, and a second calibration after READY. The
sequence of SHORT, HOLD, the comparator strobe, READY and BOOST_EN is checked in clock edges on
every calibration. The reset test starts four copies of the logic with unknown registers and
counts the output bits that are unknown at any clock or EN edge once EN has fallen.

| Figure | Value | Counted over |
|---|---|---|
| failures | 0 | 25694 checks in 503 calibrations |
| unknown_outputs | 0 | 428 looks at the 10 output bits |

`HULDO_CAL_RTL=FILE bash benches/logic/run.sh` runs both on another copy of the logic, which is
how tests/run_tests.py runs its stand-ins from tests/cases.

## Files

| Folder | Contents |
|---|---|
| cells/ | hand-written descriptions of the leaf cells, one device a line with the reason for its size |
| xschem/ | xschem schematics and symbols, typed out from cells/ by tools/mksch.py |
| spice/ | the regulator assembled by hand (huldo.spice) and the logic's d_cosim hook-up |
| rtl/ | calibration logic in SystemVerilog |
| benches/ | ngspice benches and their measurement blocks |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| review/ | configurations and analysis benches for the runs outside CI (crossings, slope-loop margin) |
| tests/ | known-answer tests of the measurement blocks and the planted faults |
| layout/ | the Magic script that draws the core (make layout writes build/layout/huldo_core.gds) |
| tools/ | schematic writer from cells/, plot scripts (start-up, layout) |
| doc/ | design review, design notes and plots |
| model/ | the Verilog-A loop model, its fit from the block benches and the long model records |
