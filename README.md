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
self-cascodes, which gives 46 to 55 dB of DC gain over the corners with the pass device at 1 mA
(38 at 10 mA at ss_cold). The pass device is 1200/0.15 pfet_01v8 with Miller compensation: most of
the capacitor sits behind a nulling resistor, and a small share goes straight from the gate to
VOUT, which damps the loop between no load and a few milliamperes.

```
                      VIN
                       |
  VREF --+--------> REF|             +--- pullup (HOLD) ----+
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
loop_sink, model, logic, flow, and the block benches comparator, fbswitch, leakage, reducer and cosim. Each
drawn block has its own bench in its own configuration: core_gain and core_swing in
signoff/huldo_core.toml, pass_drive in signoff/pass.toml, divider_ratio in signoff/divider.toml and
comparator_decision in signoff/comparator.toml. Add `--samples 0` to leave out the mismatch
samples of a bench's rows.
`make datasheet-plots RUN="..."` redraws the datasheet's curves and table from a whole sign-off
run. Records too long for CI are make targets whose results are in doc/design_notes.rst and
doc/design_review.rst: `make model-records` (10 ms of output noise on the model),
`make trim-record` (10,000 calibrations on the logic bench's behavioural amplifier),
`make review-runs`, `make review-crossings`, `make review-bound` (both reducers replaced by an
ideal element), `make review-margins`, `make review-mismatch`
(200 transistor samples, about an hour on 8 cores), `make review-loads` (the current-sink loop at
every load from 0 to 10 mA at both ends of temperature and supply) and `make review-loop-mismatch`
(120 samples of that loop at 1.5 mA, ss, -40 C, 2.0 V).

`signoff` is a tool that the project needs: it is the sign-off command of the machine, and CI
runs `signoff run` on each configuration in signoff/ (huldo.toml, the regulator; huldo_core.toml,
pass.toml, divider.toml and comparator.toml, the drawn blocks, each judged on its own). Only a last line of SIGNOFF PASS is signed off. While a row is unmet the run ends
in SIGNOFF OPEN, and signoff/pending lists each open item with its reason.

## Results

Figures from the CI run of commit 46f9177 on 2026-12-25: `bash .ci/run` in a fresh clone with an
empty HOME, which ran `signoff run` on all five configurations and the project's tests and passed
in about 24 minutes on this 8-core machine. "Extracted" means the drawn blocks (the core of
amplifier, trim DAC and both reducers, the pass stage, the divider and the comparator) as drawn in
layout/ and extracted with their wiring capacitance, with the small switches and the bias cell as
schematics and the logic in d_cosim; signoff's own table calls these figures "on the schematic",
which signoff/pending lists as a tool item. "Before" is the CI run of commit 7829f4a, the last
figures published before the loop was damped between the named loads (2400 um pass device, no
direct share of the Miller capacitor); "Change" is the new figure minus that. Per-corner figures
are in the datasheet.

| Row | Limit | Worst | Where | Source | Before | Change | Margin | Status |
|---|---|---|---|---|---|---|---|---|
| Output error after start-up, typical | at most 12 mV | 1.67 mV | tt | extracted | 1.85 mV | -0.18 mV | 10.3 mV | met |
| Output error after start-up, every corner | at most 12 mV | 2.47 mV | ff_hot | extracted | 3.73 mV | -1.26 mV | 9.53 mV | met |
| Output error after trim, 0 to 10 mA | at most 6 mV | 2.47 mV | ff_hot | extracted | 3.73 mV | -1.26 mV | 3.53 mV | met |
| Output error after trim, 20 mismatch samples | at most 6 mV | 3.93 mV | tt sample 14 | extracted | 2.94 mV | +0.99 mV | 2.07 mV | met |
| Output error before trim (code 16) | printed | 1.67 to 2.47 mV, 3.93 mV over 20 samples | every corner | extracted | 1.85 to 3.73 mV, 2.94 mV | | | measured |
| Enable to calibration done and output within 1 %, from a discharged rail | at most 30 us | 17.5 us | every corner | extracted | 17.5 us | 0 | 12.5 us | met |
| No-load quiescent current | at most 120 uA | 107.6 uA, 109.2 uA with the logic | tt | extracted, flow | 107.6 uA | 0 | 10.8 uA | met |
| Undershoot, 0 to 10 mA in 0.3 us | at most 60 mV | 162.0 mV (139.1 tt, 106.9 ss_cold) | ff_hot | extracted | 184.3 mV | -22.3 mV | -102.0 mV | missed, pending |
| Overshoot, 10 to 0 mA in 0.3 us | at most 60 mV | 137.1 mV (124.2 tt, 116.3 ss_cold) | ff_hot | extracted | 143.8 mV | -6.7 mV | -77.1 mV | missed, pending |
| Output noise, 100 Hz to 100 kHz, 10 mA | at most 60 uVrms | 10.8 uVrms | ff_hot | extracted | 10.8 uVrms | 0 | 49.2 uVrms | met |
| PSRR at 100 kHz, 10 mA, 1.6 to 2.0 V | at least 25 dB | 25.39 dB | ff_hot, 1.6 V | extracted | 25.19 dB | +0.20 dB | 0.39 dB | met |
| Phase margin, 0 and 10 mA, by double injection | at least 50 deg | 52.6 deg (53.1 ss_cold, 53.1 ff_hot) | tt, no load | extracted | 53.5 deg | -0.9 deg | 2.6 deg | met |
| Model undershoot against the transistors | at most 20 % | 11.26 % (0.67 tt, 2.59 ff_hot) | ss_cold | model | 8.26 % | +3.00 % | 8.74 % | met |
| Logic bench failures | 0 | 0 | | RTL in Icarus | 0 | 0 | | met |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus | 0 | 0 | | met |
| Routing and antenna violations of the logic | 0 | 0 | | routed logic | 0 | 0 | | met |
| Worst setup or hold slack, slow and fast, 5 % derate | at least 0 ns | 0.22 ns | fast, hold | routed logic | 0.22 ns | 0 | 0.22 ns | met |
| Amplifier DC gain, FB to OUT at 1 mA (drawn core) | at least 46 dB | 46.4 dB | ss_cold | extracted | 46.9 dB | -0.5 dB | 0.4 dB | met |
| Undershoot, stretch | at most 40 mV | 162.0 mV | ff_hot | extracted | 184.3 mV | -22.3 mV | | missed (stretch) |
| Output noise, stretch | at most 30 uVrms | 10.8 uVrms | ff_hot | extracted | 10.8 uVrms | 0 | | met (stretch) |

The project's own rows:

| Row | Limit | Worst | Where | Source | Before | Change | Status |
|---|---|---|---|---|---|---|---|
| Phase margin at VOUT under a 1, 1.5 and 2 mA current sink, ss, -40 C, 2.0 V | at least 50 deg | 85.6 deg (89.7, 91.9) | 1 mA | extracted | 16.3 deg (18.8, 25.6) | +69.3 deg | met |
| Gain margin there | printed | 6.59 dB (6.84, 7.08) | 1 mA | extracted | 1.14 dB (1.03, 1.14) | +5.45 dB | measured |
| That phase margin at 1.5 mA, 20 mismatch samples | at least 50 deg | 82.6 deg (gain margin 5.60 dB at worst) | sample 15 | extracted | | | met |
| Start of a 10 us VIN ramp, EN tied to VIN, to READY and output within 1 % | at most 30 us | 23.0 us (22.0 tt, 21.5 ff_hot) | ss_cold | extracted | 23.0 us | 0 | met |
| Output error after that start-up | at most 6 mV | 2.35 mV | ss_cold | extracted | 3.73 mV | -1.38 mV | met |
| Settling after each 10 mA edge into 6 mV | at most 2 us | 1.05 us | ff_hot | extracted | 0.98 us | +0.07 us | met |
| Settling, 20 mismatch samples | at most 2 us | 1.15 us | tt sample 13 | extracted | 1.01 us | +0.14 us | met |
| Extrema beyond 6 mV after each 10 mA edge | at most 2 | 7 (4 tt, 3 ss_cold) | ff_hot | extracted | 11 (6 tt, 9 ss_cold) | -4 | missed, pending |
| Extrema, 20 mismatch samples | at most 2 | 5 (3 at best) | tt sample 3 | extracted | 9 (4 at best) | -4 | missed, pending |
| Steady ripple at 10 mA and no load, corners and samples | at most 2 mV | 0 mV | | extracted | 0 mV | 0 | met |
| Extrema after the 0 to 1 mA edges | at most 2 | 10 (7 tt, 3 ss_cold) | ff_hot | extracted | 21 (8 tt, 9 ss_cold) | -11 | missed, pending |
| Ripple after the 1 mA edges | at most 2 mV | 0 mV | | extracted | 0.001 mV | -0.001 mV | met |
| Extrema after the 0 to 3 mA edges | at most 2 | 11 (5 tt, 3 ss_cold) | ff_hot | extracted | 12 (7 tt, 11 ss_cold) | -1 | missed, pending |
| Ripple after the 3 mA edges | at most 2 mV | 0 mV | | extracted | 0 mV | 0 | met |
| Line step 1.6 to 2.0 V in 1 us and back, reducers enabled minus disabled | at most 1 mV | 1.54 mV (0.03 tt, under 0.01 ff_hot) | ss_cold | extracted | 3.66 mV | -2.12 mV | missed, pending |
| VOUT shift when BOOST_EN falls | at most 1 mV | 0.31 mV (0.57 over 20 samples at tt) | ff_hot | extracted | 0.24 mV (0.35) | +0.07 mV | met |
| Pass leak with its gate at VIN and VOUT at 1.2 V, share of the divider current | at most 50 % | 3.84 % | ff_hot | extracted | 7.67 % | -3.83 % | met |
| Comparator decision on 1 mV at the calibration level | at most 250 ns | 174.8 ns | ss_cold | extracted | 174.8 ns | 0 | met |
| Wrong comparator decisions | 0 | 0 | every corner | extracted | 0 | 0 | met |
| Worst droop over one readout frame | at most 60 mV | 151.7 mV (30.1 mV between lines) | ff_hot | model | 165.7 mV | -14.0 mV | missed, pending |
| Worst settling over one readout frame | at most 2 us | 0.86 us | ff_hot | model | 0.90 us | -0.04 us | met |
| Ripple at no load after the readout frame | at most 2 mV | 0 mV | every corner | model | 0 mV | 0 | met |

The current-sink rows break the loop at VOUT by double injection (benches/loop_sink.sp), between
the pass device's drain with the rail and the sink and the divider's top with the reducers' input.
The Before column of those rows comes from the same bench on the circuit of commit 3a07a1d.
`make review-loop-mismatch` runs 120 samples there: 82.6 to 95.3 degrees and 5.05 to 7.81 dB on
commit 46f9177, against -12.7 to 37.6 degrees (6 samples below zero) and -0.85 to 1.86 dB on the
circuit of 3a07a1d. `make review-loads` runs every load from 0 to 10 mA at tt, ss and ff with both
ends of temperature and supply: every load from 0.3 mA keeps 69.9 degrees and 6.59 dB or more, and
only no load with ss transistors and low passives falls under 50 degrees (47.1 at 85 C, 1.6 V),
which signoff/pending lists (pm_crossings).

Each drawn block ends in SIGNOFF PASS in its own configuration, DRC clean in Magic's full rules
and the kit's KLayout deck and matched in LVS:

| Block | Configuration | Area | Wiring capacitance | Own row | tt / ss_cold / ff_hot |
|---|---|---|---|---|---|
| core | signoff/huldo_core.toml | 40,795 um2 | 2,457 fF | DC gain FB to OUT at 1 mA, at least 46 dB | 51.7 / 46.4 / 55.3 dB |
| pass stage | signoff/pass.toml | 6,632 um2 | 926 fF | current at 0.4 V of drop, gate at 0.35 V, at least 10 mA | 73.3 / 22.6 / 110.2 mA |
| divider | signoff/divider.toml | 3,260 um2 | 48.8 fF | FB_TAP/VOUT against 0.75, within 0.15 % | 0.000 / 0.000 / 0.000 (under 1e-11) %; -0.090 to +0.068 % over 20 samples |
| comparator | signoff/comparator.toml | 159.8 um2 | 27.0 fF | decision on 1 mV, at most 250 ns | 0.84 / 189.2 / 0.55 ns |

The loop bench (a resistive load that draws the load current, broken at the divider tap) also
prints the gain margin: 15.3 / 11.9 / 17.2 dB at no load and 14.1 / 12.7 / 15.8 dB at 10 mA
(tt / ss_cold / ff_hot). These hold for that load; a current-sink load has no conductance and leaves
less gain margin (the current-sink rows above). The pass-leak row is taken with VOUT at 1.2 V. With
VOUT at 0 V the pass device with its gate at VIN leaks 53.1 uA at ff_hot, 0.61 times the divider's
current at 1.2 V, so with EN low the rail rests at 0.34 V there (doc/datasheet.rst, Start-up). The model bench prints the model's own noise, phase and gain margins
beside the transistors' (doc/datasheet.rst, Loop model and the readout frame).

The ideal bound of the spike reducers (`make review-bound`, both reducers replaced by an ideal
element with a 3 ns lag and a 1 ns second pole), run on the loop before the pass device was
halved, is 83 / 65 / 95 mV of undershoot and 69 / 55 / 80 mV of overshoot; with a 2 ns second pole
it fires in bursts. The present reducers respond after 10 to 15 ns, which is why both spike rows
stay open (records in doc/attempts/load_step_1.rst to load_step_6.rst). With BOOST_EN held low
every load edge turns twice beyond 6 mV (three times after the 0 to 1 mA edges at ss_cold), so the
turns that the extrema rows count beyond that are the reducers' bursts.

The drawn blocks end in SIGNOFF PASS, each in its own configuration. The regulator
(signoff/huldo.toml) ends in SIGNOFF OPEN. Undershoot, overshoot, the extrema rows, the line step
and the frame's droop stay open after the recorded design attempts (doc/attempts and
doc/design_notes.rst). signoff/pending also lists parts not yet built or met outside the locked
corners, among them a power-on reset for EN tied to VIN and the phase margin at no load with ss
transistors and low passives. The five planted faults are caught: the isolation gate's two
controls swapped in the assembly fail the typical output-error row (1,949.5 mV), the Miller
capacitor typed a tenth of its length in the pass stage's description and its drawing leaves one
edge of the model's frame at ss_cold unsettled when the next comes (settling 1.23 us at ff_hot,
against 0.86 us without the slip, and 0.82 us at tt), one input-pair finger of the core drawn on
the other side fails LVS, one divider half drawn above the tap in place of below it (the tap at
0.625 of VOUT) fails LVS, and the comparator decision inverted in the logic gives 1,515 bench
failures over the three amplifier gains.

## Calibration logic

The logic's bench (`logic`, benches/logic/run.sh) compiles rtl/huldo_cal.sv in Icarus with a
behavioural amplifier, trim DAC and comparator (0.5 mV per code, OUT settling in 195 ns, 1 mV rms
of seeded comparator noise) and runs every sequence at three amplifier gains, 37.1, 46 and
52.6 dB, the range of the extracted core from the calibration point at ss_cold to 1 mA at ff_hot
as it was with the 2400 um pass device. Calibration runs with OUT isolated from the pass gate, so
the pass device does not set the gain then; with the 1200 um device the core's gain at 1 mA at
ff_hot is 55.3 dB, and the bench has not been run at that gain.
It sweeps the offset from -10 to +10 mV in eighths of a code, drops EN on every clock edge of a
calibration, calibrates again after READY, and checks the sequence edge by edge. Its amplifier
settles OUT in 195 ns, far faster than the transistor core, whose trials are strobed before OUT
minus DIODE has fully settled, so that the search on transistors can end one or two codes from the
code at which OUT meets DIODE; the logic bench cannot show this. The reset test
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
pass current that the pass gate sets at the regulated output, as the reducers sense it), and the noise of the amplifier, the divider and the run switch. The model bench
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
| review/ | configurations and analysis benches for the runs outside CI (crossings, loads, ideal reducers, slope-loop margin) |
| tests/ | known-answer tests of the measurements, their inputs, and the planted faults |
| tools/ | schematic writer from cells/, plot and datasheet scripts, pinned Python packages |
| doc/ | datasheet, design review, design notes and plots |
