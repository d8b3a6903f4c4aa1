Kotan-Quench avalanche while the anode is still falling, then a later one
.include ../cells/kq_channel.spice
.include spad.sp
.param spad_vbr=20 spad_vex=1.34 trigger_at=100n
.include stimulus.inc

vrst_source rst_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vgate_source gate_source 0 pwl(0 0 10n 0 10.1n {vdd} 190n {vdd} 190.1n 0)
vtrigger trigger 0 pwl(0 0 {trigger_at} 0 {trigger_at + 50p} 1 {trigger_at + 550p} 1 {trigger_at + 600p} 0
+ 150n 0 150.05n 1 150.55n 1 150.6n 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pass 1 finds the moment the falling anode passes 1.0 V, already above breakdown
tran 10p 20n 0 20p
let fall_at = -1
meas tran fall_at when v(anode)=1.0 fall=1
if fall_at < 0
  echo fall_at = failed
  quit 1
end

* pass 2 starts the first avalanche there; a trigger source tied to the anode itself
* left the operating point without a solution
alterparam trigger_at = $&fall_at
reset
tran 10p 200n 0 20p
rusage totaltime
let trigger = v(trigger)
let stop = v(stop)
let anode = v(anode)
let ready = v(ready)
let vdd = v(vdd)
wrdata arming.dat trigger stop anode ready vdd
.endc
.end
