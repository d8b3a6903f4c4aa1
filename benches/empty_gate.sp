Kotan-Quench empty gate: one 10 us gate with no avalanche
.include ../cells/kq_channel.spice
.include spad.sp
.param spad_vbr=20 spad_vex=1.34
.include stimulus.inc

vrst_source rst_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vgate_source gate_source 0 pwl(0 0 20n 0 20.1n {vdd} 10.02u {vdd} 10.0201u 0)
vtrigger trigger 0 0

.tran 100p 10.1u 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage totaltime
let stop = v(stop)
let vdd = v(vdd)
wrdata empty_gate.dat stop vdd
.endc
.end
