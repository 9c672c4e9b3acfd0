loop measures: three equal poles, no gain vector: must fail
Vdrive drive 0 0 AC 1
Eamp first 0 drive 0 2
Rfirst first pole1 1k
Cfirst pole1 0 159.155p
Ebuffer1 second 0 pole1 0 1
Rsecond second pole2 1k
Csecond pole2 0 159.155p
Ebuffer2 third 0 pole2 0 1
Rthird third pole3 1k
Cthird pole3 0 159.155p
.control
set vout_dc = 1.2
ac dec 200 10k 100meg
.endc
.include ../../benches/measure_loop.inc
.end
