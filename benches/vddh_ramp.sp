Kotan-Quench vddh ramp with the cathode bias on: a dark count while vddh is low
.include ../cells/kq_channel.spice
.include spad.sp
.param spad_vbr=20 spad_vex=1.34

* vdd and the cathode bias on from the start, vddh ramped from 0 V in 2 us after 0.5 us low
vdd vdd 0 {vdd}
vddh vddh 0 pwl(0 0 500n 0 2.5u {vddh})
vbench vbench 0 {vdd}
vvth vth_source 0 0.25
rvth vth_source vth 1k
vref_meter ibias iref_node 0
iref iref_node 0 10u
vcathode cathode 0 {spad_vbr + spad_vex}
vspad cathode spad_cathode 0
xspad anode spad_cathode trigger kq_spad vbr={spad_vbr}
cbump anode 0 0.5p

* reset held through the ramp, gate low, one dark count at 200 ns
xrst_driver rst vbench vbench 0 sg13g2_buf_2
xgate_driver gate 0 vbench 0 sg13g2_buf_2
xstop_load stop_q stop_qn stop vbench vbench vbench 0 sg13g2_dfrbp_1
cstop_load stop 0 20f
xready_load ready_n ready vbench 0 sg13g2_inv_1
vtrigger trigger 0 pwl(0 0 200n 0 200.05n 1 200.55n 1 200.6n 0)

xdut anode gate rst stop ready vth ibias vddh vdd 0 kq_channel

.tran 1n 3u 0 2n
.control
set num_threads=1
run
rusage totaltime

* diode current held by the dark count while vddh is low, and where it ends
let ispad = i(vspad)
meas tran latched_a avg ispad from=300n to=500n
let latched_ma = latched_a * 1e3
print latched_ma
let quench_at = -1
meas tran quench_at when ispad=50u fall=1 from=200.6n
if quench_at > 0
  meas tran quench_vddh_v find v(vddh) at=$&quench_at
  let quench_ns = quench_at * 1e9
  print quench_ns quench_vddh_v
else
  echo quench_vddh_v = failed
end
meas tran anode_latched_v avg v(anode) from=300n to=500n
meas tran anode_end_v find v(anode) at=2.99u
meas tran spad_end_a find ispad at=2.99u
let spad_end_ua = spad_end_a * 1e6
print spad_end_ua
.endc
.end
