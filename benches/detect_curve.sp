Kotan-Quench detect delay against the anode peak: analog path with its shifters, peaks of 0.35 to 0.90 V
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

* anode peaks, and their excess biases once the first run has set the scale
setplot const
compose targets values 0.35 0.40 0.45 0.55 0.70 0.90
let excess = targets
let vex = 0
let point = 0

* anode level with the comparator held above the swing
run
let anode_settled = -1
meas tran anode_settled find v(anode) at=40n
if anode_settled < 0.05
  echo anode_settled = failed
  quit 1
end

* the avalanche is resistive, so the excess bias scales the anode level
let const.excess = 1.34 * const.targets / anode_settled
alterparam vth_level = 0.25

* one detecting run per anode peak
while const.point < length(const.targets)
  let const.vex = const.excess[$&const.point]
  echo "excess_v_$&const.point = $&const.vex"
  alterparam spad_vex = $&const.vex
  reset
  run
  let trigger = v(trigger)
  let hit_n = v(hit_n)
  let anode = v(anode)
  let vdd = v(vdd)
  set file = detect_curve_{$&const.point}.dat
  wrdata $file trigger hit_n anode vdd
  let const.point = const.point + 1
end
rusage totaltime
.endc
.end
