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
the core extracted from its layout. It builds everything, runs the start-up bench and draws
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

Figures from the CI run of commit 101f671 on 2026-12-25: `bash .ci/run` in a fresh clone with an
empty HOME, which ran `signoff run` on both configurations and the project's tests and passed in
12 min 7 s on this 8-core machine. "Extracted" means the core (amplifier, trim DAC and both
reducers) as drawn in layout/huldo_core.tcl and extracted with its wiring capacitance, with the
other blocks as schematics and the logic in d_cosim; signoff's own table calls these figures "on
the schematic", which signoff/pending lists as a tool item. Per-corner figures are in the datasheet.

| Row | Limit | Worst | Where | Source | Margin | Status |
|---|---|---|---|---|---|---|
| Output error after start-up, typical | at most 12 mV | 1.85 mV | tt | extracted | 10.2 mV | met |
| Output error after start-up, every corner | at most 12 mV | 3.72 mV | ff_hot | extracted | 8.28 mV | met |
| Output error after trim, 0 to 10 mA | at most 6 mV | 3.72 mV | ff_hot | extracted | 2.28 mV | met |
| Output error after trim, 20 mismatch samples | at most 6 mV | 3.23 mV | tt sample 6 | extracted | 2.77 mV | met |
| Output error before trim (code 16) | printed | 1.85 to 3.72 mV, 3.23 mV over 20 samples | every corner | extracted | | measured |
| Enable to calibration done and output within 1 %, from a discharged rail | at most 30 us | 17.5 us | every corner | extracted | 12.5 us | met |
| No-load quiescent current | at most 120 uA | 107.6 uA, 109.2 uA with the logic | tt | extracted, flow | 10.8 uA | met |
| Undershoot, 0 to 10 mA in 0.3 us | at most 60 mV | 184.7 mV (162.4 tt, 125.1 ss_cold) | ff_hot | extracted | -124.7 mV | missed, pending |
| Overshoot, 10 to 0 mA in 0.3 us | at most 60 mV | 141.8 mV (125.3 tt, 115.7 ss_cold) | ff_hot | extracted | -81.8 mV | missed, pending |
| Output noise, 100 Hz to 100 kHz, 10 mA | at most 60 uVrms | 10.8 uVrms | ff_hot | extracted | 49.2 uVrms | met |
| PSRR at 100 kHz, 10 mA, 1.6 to 2.0 V | at least 25 dB | 25.65 dB | ff_hot, 1.6 V | extracted | 0.65 dB | met |
| Phase margin, 0 and 10 mA, by double injection | at least 50 deg | 52.4 deg | ss_cold, no load | extracted | 2.4 deg | met |
| Model undershoot against the transistors | at most 20 % | 9.14 % (2.17 ss_cold, 6.57 ff_hot) | tt | model | 10.86 % | met |
| Logic bench failures | 0 | 0 | | RTL in Icarus | | met |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus | | met |
| Routing and antenna violations of the logic | 0 | 0 | | routed logic | | met |
| Worst setup or hold slack, slow and fast, 5 % derate | at least 0 ns | 0.22 ns | fast, hold | routed logic | 0.22 ns | met |
| Amplifier DC gain, FB to OUT at 1 mA (drawn core) | at least 46 dB | 46.9 dB | ss_cold | extracted | 0.9 dB | met |
| Undershoot, stretch | at most 40 mV | 184.7 mV | ff_hot | extracted | | missed (stretch) |
| Output noise, stretch | at most 30 uVrms | 10.8 uVrms | ff_hot | extracted | | met (stretch) |

The project's own rows:

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Start of a 10 us VIN ramp, EN tied to VIN, to READY and output within 1 % | at most 30 us | 23.0 us (21.5 tt, 22.5 ff_hot) | ss_cold | extracted | met |
| Output error after that start-up | at most 6 mV | 3.72 mV | ff_hot | extracted | met |
| Settling after each 10 mA edge into 6 mV | at most 2 us | 1.01 us | ff_hot | extracted | met |
| Settling, 20 mismatch samples | at most 2 us | 1.02 us | tt sample 8 | extracted | met |
| Extrema beyond 6 mV after each 10 mA edge | at most 2 | 11 (7 tt, 9 ss_cold) | ff_hot | extracted | missed, pending |
| Extrema, 20 mismatch samples | at most 2 | 9 (5 at best) | tt sample 9 | extracted | missed, pending |
| Steady ripple at 10 mA and no load, corners and samples | at most 2 mV | 0 mV | | extracted | met |
| Extrema after the 0 to 1 mA edges | at most 2 | 24 (8 tt, 9 ss_cold) | ff_hot | extracted | missed, pending |
| Ripple after the 1 mA edges | at most 2 mV | 0.002 mV | ss_cold | extracted | met |
| Extrema after the 0 to 3 mA edges | at most 2 | 12 (7 tt, 11 ss_cold) | ff_hot | extracted | missed, pending |
| Ripple after the 3 mA edges | at most 2 mV | 0.001 mV | ss_cold | extracted | met |
| Line step 1.6 to 2.0 V in 1 us and back, reducers enabled minus disabled | at most 1 mV | 3.27 mV (1.32 tt, 0 ff_hot) | ss_cold | extracted | missed, pending |
| VOUT shift when BOOST_EN falls | at most 1 mV | 0.24 mV (0.35 over 20 samples at tt) | ff_hot | extracted | met |
| Pass leak with its gate at VIN, share of the divider current | at most 50 % | 7.6 % | ff_hot | schematic leaves | met |
| Comparator decision on 1 mV at the calibration level | at most 250 ns | 186.5 ns | ss_cold | schematic | met |
| Wrong comparator decisions | 0 | 0 | every corner | schematic | met |
| Worst droop over one readout frame | at most 60 mV | 165.2 mV (27.5 mV between lines) | ff_hot | model | missed, pending |
| Worst settling over one readout frame | at most 2 us | 0.89 us | ff_hot | model | met |
| Ripple at no load after the readout frame | at most 2 mV | 0 mV | every corner | model | met |

The loop bench also prints the gain margin: 15.2 / 11.4 / 17.3 dB at no load and 10.7 / 9.2 /
13.1 dB at 10 mA (tt / ss_cold / ff_hot). The model bench prints the model's own noise, phase and
gain margins beside the transistors'. Its noise is within 1.1 % of theirs and its phase margin
within 3.3 degrees, while its gain margin at 10 mA reads 4.7 to 6.3 dB high (doc/datasheet.rst,
Loop model and the readout frame).

The ideal bound of the spike reducers in this loop (`make review-bound`, both reducers replaced by
an ideal element with a 3 ns lag and a 1 ns second pole) is 83 / 65 / 95 mV of undershoot and
69 / 55 / 80 mV of overshoot; with a 2 ns second pole it fires in bursts. The present reducers
respond after 10 to 15 ns, which is why both spike rows and every extrema row stay open (records
in doc/attempts/load_step_1.rst to load_step_6.rst).

The drawn core (signoff/huldo_core.toml, kind analog) ends in SIGNOFF PASS: DRC clean, LVS matched
(89 devices, 15 ports), 40,795 um2, 2,467 fF of wiring capacitance. The regulator
(signoff/huldo.toml) ends in SIGNOFF OPEN. Undershoot, overshoot, the extrema rows, the line step
and the frame's droop stay open after the recorded design attempts (doc/attempts and
doc/design_notes.rst). signoff/pending also lists parts not yet built or met outside the locked
corners, among them a power-on reset for EN tied to VIN and the phase margin at one crossing. The
four planted faults are caught: the isolation gate's two controls swapped in the assembly fail the
typical output-error row (1,935.8 mV), the Miller capacitor typed a tenth of its size leaves the
model's frame unsettled to its end at tt and ss_cold and settling in 9.86 us at ff_hot against
2 us, one input-pair finger drawn on the other side fails LVS, and the comparator decision
inverted in the logic gives 1,515 bench failures over the three amplifier gains.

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
(model/fit.py) fits it at each corner from block benches on the extracted core, then runs the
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
