Kotan-Quench frame power: one 10 us gate with one avalanche, then sleep
.include ../cells/kq_channel.spice
.include spad.sp
.param spad_vbr=20 spad_vex=1.34
.include stimulus.inc

vrst_source rst_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vgate_source gate_source 0 pwl(0 0 20n 0 20.1n {vdd} 10.02u {vdd} 10.0201u 0)
vtrigger trigger 0 pwl(0 0 5u 0 5.00005u 1 5.0005u 1 5.00055u 0)

* a 1 ns step limit let the step into the re-arm after hold-off collapse on the extracted core
.tran 100p 10.5u 0 0.5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage totaltime
let vdd = v(vdd)
let vddh = v(vddh)
let idd = -i(vdd)
let iddh = -i(vddh)
let iref = i(vref_meter)
wrdata power.dat vdd vddh idd iddh iref
.endc
.end
