* Transmission gate from the amplifier output to the pass gate
* Two gates in series with the middle clamped low when open. With B held at VIN a single lvt PMOS
* sits at Vsg = 0 and leaks about 0.2 uA/um into A at ff and 85 C, which calibration would read as offset.
.subckt tgate VIN VSS A B ON ON_N
XM1 B ON MID VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 mult=1 $ pass-gate half, low part of the swing
XM2 B ON_N MID VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=4 mult=1 $ pass-gate half, upper part; its leak when open goes to XM5, not to A
XM3 A ON MID VSS sky130_fd_pr__nfet_01v8_lvt W=32 L=0.15 nf=4 mult=1 $ amplifier half; when open its source sits on the clamp, above its gate
XM4 A ON_N MID VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=4 mult=1 $ amplifier half; when open A is at least 0.4 V below its gate, so it is hard off
XM5 MID ON_N CLAMP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 mult=1 $ joins the middle to the clamp when open
XM6 CLAMP CLAMP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ clamp diode; the leak of XM2 lifts the middle a few hundred mV at ff and 85 C, which turns XM3 hard off
.ends
