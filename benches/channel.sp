Kotan-Quench channel: arm, two avalanches, quench, hold-off, re-arm, sleep
.include ../cells/kq_channel.spice
.include spad.sp
.param spad_vbr=20 spad_vex=1.34
.include stimulus.inc

vrst_source rst_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vgate_source gate_source 0 pwl(0 0 10n 0 10.1n {vdd} 95n {vdd} 95.1n 0)

* first avalanche exactly as ready first rises, second one 70 ns later
bready_copy ready_copy 0 v = v(ready)
rready_delay ready_copy ready_late 1k
cready_delay ready_late 0 0.72p
vsecond second 0 pwl(0 0 84.5n 0 84.55n 1 85.05n 1 85.1n 0)
btrigger trigger 0 v = max(((time < 40n) && (v(ready) > {vdd}/2) && (v(ready_late) < {vdd}/2)) ? 1 : 0, v(second))

.tran 10p 250n 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage totaltime
let trigger = v(trigger)
let stop = v(stop)
let anode = v(anode)
let gate = v(gate)
let ready = v(ready)
let vdd = v(vdd)
let vddh = v(vddh)
wrdata channel.dat trigger stop anode gate ready vdd vddh
.endc
.end
