* StrongARM comparator with set-reset latch
.subckt comparator VIN VSS INP INN CLK Q
XM1 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 mult=1 $ clocked tail; it settles at ground within a nanosecond, so the pair keeps its drive with inputs near 0.45 V; two fingers of 1 um share TAIL on the pair's axis
XM2A DP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.4 nf=1 mult=1 $ input pair, 4/0.4 a side as two halves of 2/0.4 on the diagonals of a cross-quad: 16 fF of gate, 119 ns for 1 mV at the 0.451 V that calibration gives at ss, -40 C and 1.6 V, 4 mV offset sigma that the amplifier gain makes small; halves of 1 um lose a third of their current there to the narrow-width effect and take 274 ns
XM2B DP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.4 nf=1 mult=1 $ second INP half
XM3A DN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.4 nf=1 mult=1 $ INN half, on the other diagonal
XM3B DN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.4 nf=1 mult=1 $ second INN half
XM4 XP XN DP VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 mult=1 $ latch NMOS, narrow to keep XP and XN light
XM5 XN XP DN VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 mult=1 $ latch NMOS
XM6 XP XN VIN VIN sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 mult=1 $ latch PMOS
XM7 XN XP VIN VIN sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 mult=1 $ latch PMOS
XM8 XP CLK VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ output reset
XM9 XN CLK VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ output reset
XM10 DP CLK DN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ equalises the pair drains in reset; they start near VIN minus a threshold, which is faster at low input levels than a reset to VIN

* output inverters, so the latch state puts no load difference on XP and XN
XM11 SET XP VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ minimum size, equal load on both sides
XM12 SET XP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ minimum size
XM13 RESET XN VIN VIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ minimum size
XM14 RESET XN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ minimum size

* set-reset latch of two NOR gates
XM15 QP RESET VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ NOR for Q, series pull-up at twice the width
XM16 Q QN QP VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ NOR for Q
XM17 Q RESET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ NOR for Q
XM18 Q QN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ NOR for Q
XM19 QNP SET VIN VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ NOR for QN
XM20 QN Q QNP VIN sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 mult=1 $ NOR for QN
XM21 QN SET VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ NOR for QN
XM22 QN Q VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 $ NOR for QN
.ends
