# HULDO

HULDO is a capacitor-free 1.2 V low-dropout regulator for the analog rail of an image-sensor
readout chip, on the SKY130 kit. It runs from 1.6 to 2.0 V, supplies 0 to 10 mA into a 100 pF
rail from -40 to 85 C, and is designed for low output noise. At every power-up it trims its own
error-amplifier offset with a 5-bit successive-approximation search, and two RC-differentiator
spike reducers raise the amplifier's drive while the output steps (dynamic biasing). The
undershoot reducer's current is the tail of an extra REF-side input device whose drain pulls the
pass gate down, and the overshoot reducer pushes the gate up through a mirror of its own, so the
main pair's tail and gain stay put. Each reducer's gain is divided by the pass current: the
undershoot side reads it from a replica of the pass device, and the overshoot side steers its push
away from the gate through a device whose own gate is the pass gate. The input pair is a pair of
self-cascodes, which gives 47 to 53 dB of DC gain over the corners with the pass device at 1 mA
(44 at 10 mA at ss_cold).

```
                      VIN
                       |
  VREF --+--------> REF|             +--- pullup (HOLD) ----+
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
         |        +---------- T0..T4 ------------ huldo_cal (2 MHz)      <-- EN, CLK
         |                               hold, short, cmp_en, boost_en, ready
  IBIAS --> bias --> NB, PB
```

The datasheet is doc/datasheet.rst, with the results per corner and the main curves.

## Use

The main job is the start-up of the whole regulator at typical, with the logic in d_cosim and
the drawn blocks extracted from their layouts. It builds everything, runs the start-up bench and draws
build/plots/startup_tt.png, installing numpy and matplotlib (pinned in tools/requirements.txt)
into build/venv:

    make startup

The tests are the ones CI runs, which build from source and sign off every configuration:

    bash .ci/run

Other benches run one at a time by name, for example
`signoff sim signoff/huldo.toml load_step --corner tt`: startup_late, startup_gap, startup_ramp,
untrimmed, load_step, load_step_1ma, load_step_3ma, line_step, boost_shift, noise, psrr, loop,
model, logic, flow, and the block benches comparator, fbswitch, leakage, reducer and cosim. Each
drawn block has its own bench in its own configuration: core_gain and core_swing in
signoff/huldo_core.toml, pass_drive in signoff/pass.toml, divider_ratio in signoff/divider.toml and
comparator_decision in signoff/comparator.toml. Add `--samples 0` to leave out the mismatch
samples of a bench's rows.
`make datasheet-plots RUN="..."` redraws the datasheet's curves and table from a whole sign-off
run. Records too long for CI are make targets whose results are in doc/design_notes.rst and
doc/design_review.rst: `make model-records` (10 ms of output noise on the model),
`make trim-record` (10,000 calibrations on the logic bench's behavioural amplifier),
`make review-runs`, `make review-crossings`, `make review-bound` (both reducers replaced by an
ideal element), `make review-margins` and `make review-mismatch`
(200 transistor samples, about an hour on 8 cores).

`signoff` is a tool that the project needs: it is the sign-off command of the machine, and CI
runs `signoff run` on each configuration in signoff/ (huldo.toml, the regulator; huldo_core.toml,
pass.toml, divider.toml and comparator.toml, the drawn blocks, each judged on its own). Only a last line of SIGNOFF PASS is signed off. While a row is unmet the run ends
in SIGNOFF OPEN, and signoff/pending lists each open item with its reason.

## Results

Figures from the CI run of commit 7829f4a on 2026-12-25: `bash .ci/run` in a fresh clone with an
empty HOME, which ran `signoff run` on all five configurations and the project's tests and passed
in 19 min 19 s on this 8-core machine. "Extracted" means the drawn blocks (the core of amplifier, trim
DAC and both reducers, the pass stage, the divider and the comparator) as drawn in layout/ and
extracted with their wiring capacitance, with the small switches and the bias cell as schematics
and the logic in d_cosim; signoff's own table calls these figures "on the schematic", which
signoff/pending lists as a tool item. "Schematic blocks" is the CI run of commit a86d0b7, the
last with the pass stage, divider and comparator as schematics carrying estimated wire loads
(the core already extracted); "Change" is extracted minus that. No row moved by more than its
margin there. Per-corner figures are in the datasheet, with every row at every corner beside
the schematic blocks' (doc/datasheet.rst, Extracted blocks against schematics).

| Row | Limit | Worst | Where | Source | Schematic blocks | Change | Margin | Status |
|---|---|---|---|---|---|---|---|---|
| Output error after start-up, typical | at most 12 mV | 1.85 mV | tt | extracted | 1.85 mV | 0 | 10.2 mV | met |
| Output error after start-up, every corner | at most 12 mV | 3.73 mV | ff_hot | extracted | 3.72 mV | +0.01 mV | 8.27 mV | met |
| Output error after trim, 0 to 10 mA | at most 6 mV | 3.73 mV | ff_hot | extracted | 3.72 mV | +0.01 mV | 2.27 mV | met |
| Output error after trim, 20 mismatch samples | at most 6 mV | 2.94 mV | tt sample 14 | extracted | 3.23 mV | -0.29 mV | 3.06 mV | met |
| Output error before trim (code 16) | printed | 1.85 to 3.73 mV, 2.94 mV over 20 samples | every corner | extracted | 1.85 to 3.72 mV, 3.23 mV | | | measured |
| Enable to calibration done and output within 1 %, from a discharged rail | at most 30 us | 17.5 us | every corner | extracted | 17.5 us | 0 | 12.5 us | met |
| No-load quiescent current | at most 120 uA | 107.6 uA, 109.2 uA with the logic | tt | extracted, flow | 107.6 uA | 0 | 10.8 uA | met |
| Undershoot, 0 to 10 mA in 0.3 us | at most 60 mV | 184.3 mV (160.9 tt, 122.1 ss_cold) | ff_hot | extracted | 184.7 mV | -0.4 mV | -124.3 mV | missed, pending |
| Overshoot, 10 to 0 mA in 0.3 us | at most 60 mV | 143.8 mV (126.7 tt, 117.5 ss_cold) | ff_hot | extracted | 141.8 mV | +2.0 mV | -83.8 mV | missed, pending |
| Output noise, 100 Hz to 100 kHz, 10 mA | at most 60 uVrms | 10.8 uVrms | ff_hot | extracted | 10.8 uVrms | 0 | 49.2 uVrms | met |
| PSRR at 100 kHz, 10 mA, 1.6 to 2.0 V | at least 25 dB | 25.19 dB | ff_hot, 1.6 V | extracted | 25.65 dB | -0.46 dB | 0.19 dB | met |
| Phase margin, 0 and 10 mA, by double injection | at least 50 deg | 53.5 deg | ss_cold, no load | extracted | 52.4 deg | +1.1 deg | 3.5 deg | met |
| Model undershoot against the transistors | at most 20 % | 8.26 % (1.24 ss_cold, 6.06 ff_hot) | tt | model | 9.14 % | -0.88 % | 11.74 % | met |
| Logic bench failures | 0 | 0 | | RTL in Icarus | 0 | 0 | | met |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus | 0 | 0 | | met |
| Routing and antenna violations of the logic | 0 | 0 | | routed logic | 0 | 0 | | met |
| Worst setup or hold slack, slow and fast, 5 % derate | at least 0 ns | 0.22 ns | fast, hold | routed logic | 0.22 ns | 0 | 0.22 ns | met |
| Amplifier DC gain, FB to OUT at 1 mA (drawn core) | at least 46 dB | 46.9 dB | ss_cold | extracted | 46.9 dB | 0 | 0.9 dB | met |
| Undershoot, stretch | at most 40 mV | 184.3 mV | ff_hot | extracted | 184.7 mV | -0.4 mV | | missed (stretch) |
| Output noise, stretch | at most 30 uVrms | 10.8 uVrms | ff_hot | extracted | 10.8 uVrms | 0 | | met (stretch) |

The project's own rows:

| Row | Limit | Worst | Where | Source | Schematic blocks | Change | Status |
|---|---|---|---|---|---|---|---|
| Start of a 10 us VIN ramp, EN tied to VIN, to READY and output within 1 % | at most 30 us | 23.0 us (22.0 tt, 22.0 ff_hot) | ss_cold | extracted | 23.0 us (21.5 tt, 22.5 ff_hot) | 0 | met |
| Output error after that start-up | at most 6 mV | 3.73 mV | ff_hot | extracted | 3.72 mV | +0.01 mV | met |
| Settling after each 10 mA edge into 6 mV | at most 2 us | 0.98 us | ff_hot | extracted | 1.01 us | -0.02 us | met |
| Settling, 20 mismatch samples | at most 2 us | 1.01 us | tt sample 9 | extracted | 1.02 us | -0.01 us | met |
| Extrema beyond 6 mV after each 10 mA edge | at most 2 | 11 (6 tt, 9 ss_cold) | ff_hot | extracted | 11 (7 tt) | 0 | missed, pending |
| Extrema, 20 mismatch samples | at most 2 | 9 (4 at best) | tt sample 7 | extracted | 9 (5 at best) | 0 | missed, pending |
| Steady ripple at 10 mA and no load, corners and samples | at most 2 mV | 0 mV | | extracted | 0 mV | 0 | met |
| Extrema after the 0 to 1 mA edges | at most 2 | 21 (8 tt, 9 ss_cold) | ff_hot | extracted | 24 | -3 | missed, pending |
| Ripple after the 1 mA edges | at most 2 mV | 0.001 mV | ss_cold | extracted | 0.002 mV | -0.001 mV | met |
| Extrema after the 0 to 3 mA edges | at most 2 | 12 (7 tt, 11 ss_cold) | ff_hot | extracted | 12 | 0 | missed, pending |
| Ripple after the 3 mA edges | at most 2 mV | 0 mV | | extracted | 0.001 mV | -0.001 mV | met |
| Line step 1.6 to 2.0 V in 1 us and back, reducers enabled minus disabled | at most 1 mV | 3.66 mV (1.67 tt, 0.24 ff_hot) | ss_cold | extracted | 3.27 mV | +0.40 mV | missed, pending |
| VOUT shift when BOOST_EN falls | at most 1 mV | 0.24 mV (0.35 over 20 samples at tt) | ff_hot | extracted | 0.24 mV | 0 | met |
| Pass leak with its gate at VIN, share of the divider current | at most 50 % | 7.67 % | ff_hot | extracted | 7.64 % | +0.04 % | met |
| Comparator decision on 1 mV at the calibration level | at most 250 ns | 174.8 ns | ss_cold | extracted | 186.5 ns | -11.8 ns | met |
| Wrong comparator decisions | 0 | 0 | every corner | extracted | 0 | 0 | met |
| Worst droop over one readout frame | at most 60 mV | 165.7 mV (27.8 mV between lines) | ff_hot | model | 165.2 mV | +0.5 mV | missed, pending |
| Worst settling over one readout frame | at most 2 us | 0.90 us | ff_hot | model | 0.89 us | +0.01 us | met |
| Ripple at no load after the readout frame | at most 2 mV | 0 mV | every corner | model | 0 mV | 0 | met |

Each drawn block ends in SIGNOFF PASS in its own configuration, DRC clean in Magic's full rules
and the kit's KLayout deck and matched in LVS:

| Block | Configuration | Area | Wiring capacitance | Own row | tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| core | signoff/huldo_core.toml | 40,795 um2 | 2,467 fF | DC gain FB to OUT at 1 mA, at least 46 dB | 51.8 / 46.9 / 52.6 dB |
| pass stage | signoff/pass.toml | 7,089 um2 | 1,411 fF | current at 0.4 V of drop, gate at 0.35 V, at least 10 mA | 146.7 / 45.1 / 220.4 mA |
| divider | signoff/divider.toml | 3,260 um2 | 48.8 fF | FB_TAP/VOUT against 0.75, within 0.15 % | 0.000 / 0.000 / 0.000 (under 1e-11) %; -0.090 to +0.068 % over 20 samples |
| comparator | signoff/comparator.toml | 159.8 um2 | 27.0 fF | decision on 1 mV, at most 250 ns | 0.84 / 189.2 / 0.55 ns |

The loop bench also prints the gain margin: 15.3 / 11.4 / 17.5 dB at no load and 10.9 / 9.4 /
13.3 dB at 10 mA (tt / ss_cold / ff_hot). The model bench prints the model's own noise, phase and
gain margins beside the transistors'. Its noise is within 1.1 % of theirs and its phase margin
within 2.7 degrees, while its gain margin at 10 mA reads 4.5 to 6.2 dB high (doc/datasheet.rst,
Loop model and the readout frame).

The ideal bound of the spike reducers in this loop (`make review-bound`, both reducers replaced by
an ideal element with a 3 ns lag and a 1 ns second pole) is 83 / 65 / 95 mV of undershoot and
69 / 55 / 80 mV of overshoot; with a 2 ns second pole it fires in bursts. The present reducers
respond after 10 to 15 ns, which is why both spike rows and every extrema row stay open (records
in doc/attempts/load_step_1.rst to load_step_6.rst).

The drawn blocks end in SIGNOFF PASS, each in its own configuration. The regulator
(signoff/huldo.toml) ends in SIGNOFF OPEN. Undershoot, overshoot, the extrema rows, the line step
and the frame's droop stay open after the recorded design attempts (doc/attempts and
doc/design_notes.rst). signoff/pending also lists parts not yet built or met outside the locked
corners, among them a power-on reset for EN tied to VIN and the phase margin at one crossing. The
five planted faults are caught: the isolation gate's two controls swapped in the assembly fail the
typical output-error row (1,932.5 mV), the Miller capacitor typed a tenth of its size in the pass
stage's description and its drawing leaves the model's frame unsettled to its end at tt and ss_cold and settling in 2.79 us at ff_hot against 2 us, one input-pair finger
of the core drawn on the other side fails LVS, one divider half drawn above the tap in place of
below it (the tap at 0.625 of VOUT) fails LVS, and the comparator decision inverted in the logic
gives 1,515 bench failures over the three amplifier gains.

## Calibration logic

The logic's bench (`logic`, benches/logic/run.sh) compiles rtl/huldo_cal.sv in Icarus with a
behavioural amplifier, trim DAC and comparator (0.5 mV per code, OUT settling in 195 ns, 1 mV rms
of seeded comparator noise) and runs every sequence at three amplifier gains, 37.1, 46 and
52.6 dB, the range of the extracted core from the calibration point at ss_cold to 1 mA at ff_hot.
It sweeps the offset from -10 to +10 mV in eighths of a code, drops EN on every clock edge of a
calibration, calibrates again after READY, and checks the sequence edge by edge. The reset test
counts output bits that are unknown after EN falls and after the first clock with EN high. The
flow bench (`flow`, flow/run.sh) takes the logic through the
stock OpenROAD flow for sky130hd, at the slow (ss, -40 C, 1.6 V) and fast (ff, 100 C, 1.95 V)
Liberty with a 5 % derate and a 2 MHz clock (flow/huldo_cal.sdc), then times the routed block in
OpenSTA one corner at a time and takes its power at typical.

## Loop model

The Verilog-A model (model/huldo_loop.va, compiled by OpenVAF) carries the amplifier's pair with
its tail, lag and mirror (the DIODE node and its diode law) and the trim current, the lag from VOUT
into FB, the pass device's current law from weak into strong inversion with its capacitances and
the load that the tgate, pullup and comparator add at its gate, the Miller branch, the divider,
both spike reducers (each a slope current past a dead zone, with its clamp and lag, divided by the
pass current), and the noise of the amplifier, the divider and the run switch. The model bench
(model/fit.py) fits it at each corner from block benches on the extracted blocks, then runs the
model's own load step, .noise and loop gain at 0 and 10 mA and prints each beside the transistors',
and runs a readout frame (model/frame.py) of 32 lines of seeded reset and signal phases, 1 to 2 us
long and 2 to 10 mA each, from and back to no load.

## Files

| Folder | Contents |
|---|---|
| cells/ | hand-written descriptions of the leaf cells, one device a line with the reason for its size |
| xschem/ | xschem schematics and symbols, typed out from cells/ by tools/mksch.py |
| spice/ | the regulator assembled by hand (huldo.spice) and the logic's d_cosim hook-up |
| rtl/ | calibration logic in SystemVerilog |
| benches/ | ngspice benches, their measurement blocks, and the logic's Icarus benches |
| model/ | the Verilog-A loop model, its fit from the block benches and the long model records |
| flow/ | the logic's OpenROAD flow script, settings, constraints and report reader |
| layout/ | the hand-written Magic scripts that draw the core, the pass stage, the divider and the comparator, and the primitives they share (make layout writes build/layout/CELL.gds) |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| review/ | configurations and analysis benches for the runs outside CI (crossings, ideal reducers, slope-loop margin) |
| tests/ | known-answer tests of the measurements, their inputs, and the planted faults |
| tools/ | schematic writer from cells/, plot and datasheet scripts, pinned Python packages |
| doc/ | datasheet, design review, design notes and plots |
