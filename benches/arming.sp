Kotan-Quench avalanche while the anode is still falling, then one after recovery
.include ../cells/kq_channel.spice
.include spad.sp
.param spad_vbr=20 spad_vex=1.34
.include stimulus.inc

vrst_source rst_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vgate_source gate_source 0 pwl(0 0 10n 0 10.1n {vdd} 190n {vdd} 190.1n 0)
vtrigger trigger 0 pwl(0 0 10.6n 0 10.65n 1 11.15n 1 11.2n 0 150n 0 150.05n 1 150.55n 1 150.6n 0)

.tran 10p 200n 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage totaltime
let trigger = v(trigger)
let stop = v(stop)
let anode = v(anode)
let ready = v(ready)
let vdd = v(vdd)
wrdata arming.dat trigger stop anode ready vdd
.endc
.end
