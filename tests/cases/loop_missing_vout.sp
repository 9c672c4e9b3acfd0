loop measures, no operating-point VOUT: must fail
Vdrive drive 0 0 AC 1
Eamp first 0 drive 0 1000
Rfirst first pole1 1k
Cfirst pole1 0 159.155n
Ebuffer second 0 pole1 0 1
Rsecond second pole2 1k
Csecond pole2 0 15.9155p
.control
ac dec 200 10 1g
let gain = v(pole2)
.endc
.include ../../benches/measure_loop.inc
.end
