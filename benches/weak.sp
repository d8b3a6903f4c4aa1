Kotan-Quench weak avalanche: analog path with its shifters, anode peak set to 0.45 V
.include ../build/cells/kq_switch.spice
.include ../build/cells/kq_rsense.spice
.include ../build/cells/kq_comp.spice
.include ../build/cells/kq_bias.spice
.include ../build/cells/kq_ls_up.spice
.include ../build/cells/kq_ls_down.spice
.include spad.sp
.param spad_vbr=20 spad_vex=1.34 vth_level=1.5
.include analog_path.inc

.tran 10p 45n 0 20p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let anode_settled = -1
meas tran anode_settled find v(anode) at=40n
if anode_settled < 0.05
  echo weak_excess_v = failed
  quit 1
end

* the avalanche is resistive, so the excess bias scales the anode level
let vex_weak = 1.34 * 0.45 / anode_settled
echo "weak_excess_v = $&vex_weak"
alterparam spad_vex = $&vex_weak
alterparam vth_level = 0.25
reset
run
rusage totaltime
let trigger = v(trigger)
let hit_n = v(hit_n)
let anode = v(anode)
let vdd = v(vdd)
wrdata weak.dat trigger hit_n anode vdd
.endc
.end
