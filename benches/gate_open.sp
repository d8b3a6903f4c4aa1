Kotan-Quench gate opening: gates of 10, 20 and 100 ns with no avalanche
.include ../cells/kq_channel.spice
.include spad.sp
.param spad_vbr=20 spad_vex=1.34
.include stimulus.inc

vrst_source rst_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vgate_source gate_source 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0
+ 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 130n 0 130.1n {vdd} 230n {vdd} 230.1n 0)
vtrigger trigger 0 0

.tran 10p 300n 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage totaltime
let stop = v(stop)
let anode = v(anode)
let ready = v(ready)
let vth = v(vth)
let vdd = v(vdd)
wrdata gate_open.dat stop anode ready vth vdd
.endc
.end
