v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 110 {}
T {@symname} -50 115 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VIN dir=inout}
T {VIN} -55 4 0 0 0.15 0.15 {}
L 7 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
T {VSS} 55 4 0 1 0.15 0.15 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=OUT dir=inout}
T {OUT} -55 24 0 0 0.15 0.15 {}
L 7 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=DIODE dir=inout}
T {DIODE} 55 24 0 1 0.15 0.15 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=PB dir=inout}
T {PB} -55 44 0 0 0.15 0.15 {}
L 7 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=T0 dir=inout}
T {T0} 55 44 0 1 0.15 0.15 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=T1 dir=inout}
T {T1} -55 64 0 0 0.15 0.15 {}
L 7 80 70 60 70 {}
B 5 77.5 67.5 82.5 72.5 {name=T2 dir=inout}
T {T2} 55 64 0 1 0.15 0.15 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=T3 dir=inout}
T {T3} -55 84 0 0 0.15 0.15 {}
L 7 80 90 60 90 {}
B 5 77.5 87.5 82.5 92.5 {name=T4 dir=inout}
T {T4} 55 84 0 1 0.15 0.15 {}
