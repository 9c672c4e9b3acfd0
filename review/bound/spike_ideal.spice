* Ideal spike reducers: behavioural slope and load sensing with the ports of spike_under and spike_over

* Sensing that a transistor cut could plausibly reach. Each side couples VOUT through its own
* c_couple, so VOUT carries 2 x c_couple as with the drawn reducers. Gains are in pF (uA per V/us),
* knees in mA of pass current, the clamp in uA and the dead zone in V/us.
.param c_couple=2p tau_first=3n tau_second=1n tau_load=3n
.param dead_zone=0.05 gain_under=20 gain_over=120 knee_under=3 knee_over=0.4 clamp=100 fade=0.05

.subckt spike_under VIN VSS VOUT REF OUT BOOST_EN NB

* slope in V/us, first lag
Ccouple VOUT COUPLE {c_couple}
Vcouple COUPLE VSS 0
Bslope SLOPE_RAW VSS V = i(Vcouple) * (1e-6 / ({c_couple}))
Rfirst SLOPE_RAW SLOPE 1k
Cfirst SLOPE VSS {tau_first / 1e3}

* load sense in mA of pass current, from a replica at 1/1000 with its drain held at VOUT
XMreplica REPLICA_D OUT VIN VIN sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Ereplica REPLICA_H VSS VOUT VSS 1
Vreplica REPLICA_D REPLICA_H 0
Bload LOAD_RAW VSS V = i(Vreplica) * 1e6
Rload LOAD_RAW LOAD 1k
Cload LOAD VSS {tau_load / 1e3}

* drive in uA: dead zone, gain divided by the load, clamp, second pole
Bshape DRIVE_RAW VSS V = min(({clamp}), ({gain_under}) * max(0, -v(SLOPE) - ({dead_zone})) / (1 + v(LOAD) / ({knee_under})))
Rsecond DRIVE_RAW UNDER 1k
Csecond UNDER VSS {tau_second / 1e3}

* The sink fades out as OUT nears VSS, so that it can never pull OUT below ground.
Bsink OUT VSS I = 1e-6 * max(v(UNDER), 0) * tanh(max(v(OUT, VSS), 0) / ({fade})) * max(0, min(1, 2 * v(BOOST_EN, VSS) / max(v(VIN, VSS), 0.1) - 0.5))
.ends

.subckt spike_over VIN VSS VOUT OUT BOOST_EN NB

* slope in V/us, first lag
Ccouple VOUT COUPLE {c_couple}
Vcouple COUPLE VSS 0
Bslope SLOPE_RAW VSS V = i(Vcouple) * (1e-6 / ({c_couple}))
Rfirst SLOPE_RAW SLOPE 1k
Cfirst SLOPE VSS {tau_first / 1e3}

* load sense in mA of pass current
XMreplica REPLICA_D OUT VIN VIN sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38
Ereplica REPLICA_H VSS VOUT VSS 1
Vreplica REPLICA_D REPLICA_H 0
Bload LOAD_RAW VSS V = i(Vreplica) * 1e6
Rload LOAD_RAW LOAD 1k
Cload LOAD VSS {tau_load / 1e3}

* drive in uA
Bshape DRIVE_RAW VSS V = min(({clamp}), ({gain_over}) * max(0, v(SLOPE) - ({dead_zone})) / (1 + v(LOAD) / ({knee_over})))
Rsecond DRIVE_RAW OVER 1k
Csecond OVER VSS {tau_second / 1e3}

* The push fades out as OUT nears VIN.
Bpush VIN OUT I = 1e-6 * max(v(OVER), 0) * tanh(max(v(VIN, OUT), 0) / ({fade})) * max(0, min(1, 2 * v(BOOST_EN, VSS) / max(v(VIN, VSS), 0.1) - 0.5))
.ends
