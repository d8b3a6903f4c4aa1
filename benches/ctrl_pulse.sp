Kotan-Quench controller cells: short hit_n pulses while arming
.include ../build/cells/kq_ctrl.spice
.include ../build/cells/kq_stop.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* one gate per pulse width: 60, 90, 120, 160, 240 and 400 ps
vrst_source rst_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vgate_source gate_source 0 pulse(0 {vdd} 5n 50p 50p 8n 20n 6)
vhit_source hit_source 0 pwl(0 0
+ 8n 0 8.03n {vdd} 8.06n {vdd} 8.09n 0
+ 28n 0 28.03n {vdd} 28.09n {vdd} 28.12n 0
+ 48n 0 48.03n {vdd} 48.12n {vdd} 48.15n 0
+ 68n 0 68.03n {vdd} 68.16n {vdd} 68.19n 0
+ 88n 0 88.03n {vdd} 88.24n {vdd} 88.27n 0
+ 108n 0 108.03n {vdd} 108.4n {vdd} 108.43n 0)
vdone_source done_source 0 pulse(0 {vdd} 15n 50p 50p 2n 20n 6)
xrst_driver rst rst_source vbench 0 sg13g2_buf_2
xgate_driver gate gate_source vbench 0 sg13g2_buf_2
xhit_driver hit_n hit_source vbench 0 sg13g2_buf_2
xdone_driver done_hold done_source vbench 0 sg13g2_buf_2
xawake_driver awake vbench vbench 0 sg13g2_buf_2
xwatch_driver done_watch 0 vbench 0 sg13g2_buf_2
xlate_driver late 0 vbench 0 sg13g2_buf_2

xdut rst gate hit_n awake late stop done_hold done_watch arm assist en start_hold start_watch stop_set_n ready vdd 0 kq_ctrl
xstop stop_set_n rst done_hold stop vdd 0 kq_stop

* next stages: the shifters' lv inverters and the bench loads of stop and ready
xarm_load arm_n arm vdd 0 sg13g2_inv_1
xassist_load assist_n assist vdd 0 sg13g2_inv_1
xen_load en_n en vdd 0 sg13g2_inv_1
xstop_load stop_q stop_qn stop vbench vbench vbench 0 sg13g2_dfrbp_1
cstop_load stop 0 20f
xready_load ready_n ready vbench 0 sg13g2_inv_1

.tran 5p 125n 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage totaltime
let hit_n = v(hit_n)
let stop = v(stop)
let ready = v(ready)
let vdd = v(vdd)
wrdata ctrl_pulse.dat hit_n stop ready vdd

* delays of the last gate, whose 400 ps pulse lets ready settle before hit_n falls
let half = vdd[0] / 2
let gate_rise = -1
let arm_rise = -1
let hit_rise = -1
let ready_rise = -1
let hit_fall = -1
let stop_rise = -1
let arm_fall = -1
meas tran gate_rise when v(gate)=$&half rise=1 td=100n
meas tran arm_rise when v(arm)=$&half rise=1 td=100n
meas tran hit_rise when v(hit_n)=$&half rise=1 td=100n
meas tran ready_rise when v(ready)=$&half rise=1 td=100n
meas tran hit_fall when v(hit_n)=$&half fall=1 td=100n
meas tran stop_rise when v(stop)=$&half rise=1 td=100n
meas tran arm_fall when v(arm)=$&half fall=1 td=100n
if (gate_rise > 0) & (arm_rise > gate_rise)
  let ctrl_arm_ns = (arm_rise - gate_rise) * 1e9
  print ctrl_arm_ns
else
  echo ctrl_arm_ns = failed
end
if (hit_rise > arm_rise) & (ready_rise > hit_rise) & (hit_fall > ready_rise)
  let ctrl_ready_ns = (ready_rise - hit_rise) * 1e9
  print ctrl_ready_ns
else
  echo ctrl_ready_ns = failed
end
if (hit_fall > ready_rise) & (stop_rise > hit_fall)
  let ctrl_stop_ns = (stop_rise - hit_fall) * 1e9
  print ctrl_stop_ns
else
  echo ctrl_stop_ns = failed
end
if (stop_rise > 0) & (arm_fall > stop_rise)
  let ctrl_disarm_ns = (arm_fall - stop_rise) * 1e9
  print ctrl_disarm_ns
else
  echo ctrl_disarm_ns = failed
end
.endc
.end
