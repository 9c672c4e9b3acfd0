v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 70 {}
T {@symname} -50 75 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VIN dir=inout}
T {VIN} -55 4 0 0 0.15 0.15 {}
L 7 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=VSS dir=inout}
T {VSS} 55 4 0 1 0.15 0.15 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VOUT dir=inout}
T {VOUT} -55 24 0 0 0.15 0.15 {}
L 7 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=TAIL dir=inout}
T {TAIL} 55 24 0 1 0.15 0.15 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=BOOST_EN dir=inout}
T {BOOST_EN} -55 44 0 0 0.15 0.15 {}
L 7 80 50 60 50 {}
B 5 77.5 47.5 82.5 52.5 {name=NB dir=inout}
T {NB} 55 44 0 1 0.15 0.15 {}
