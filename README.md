# HULDO

HULDO is a capacitor-free 1.2 V low-dropout regulator for the analog rail of an image-sensor
readout chip, on the SKY130 kit. It runs from 1.6 to 2.0 V, supplies 0 to 10 mA into a 100 pF
rail from -40 to 85 C, and is designed for low output noise. At every power-up it trims its own
error-amplifier offset with a 5-bit successive-approximation search, and two RC-differentiator
spike reducers raise the amplifier's tail current while the output steps (dynamic biasing).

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

RESULTS_TABLE

## Use

The main job is the start-up of the whole regulator at typical, with the logic in d_cosim:

    make && signoff sim signoff/huldo.toml startup --corner tt --samples 0
    python3 tools/plot_startup.py build/signoff/huldo.sim.startup/spec/startup/tt doc/startup_tt.png

The tests are the ones CI runs:

    bash .ci/run

`signoff` is a tool that the project needs: it is the sign-off command of the machine, and CI
runs `signoff run` on each configuration in signoff/. Only a last line of SIGNOFF PASS is signed
off. Until every part of the specification is built, the run ends in SIGNOFF OPEN, and
signoff/pending lists each open item with its reason.

## Files

| Folder | Contents |
|---|---|
| cells/ | hand-written descriptions of the leaf cells, one device a line with the reason for its size |
| xschem/ | xschem schematics and symbols, typed out from cells/ by tools/mksch.py |
| spice/ | the regulator assembled by hand (huldo.spice) and the logic's d_cosim hook-up |
| rtl/ | calibration logic in SystemVerilog |
| benches/ | ngspice benches and their measurement blocks |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | known-answer tests of the measurement blocks and the planted faults |
| doc/ | design review, design notes and plots |
