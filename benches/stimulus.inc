* shared bench fixture: supplies, bench references, SPAD with bump, gate and reset drivers, loads

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vbench vbench 0 {vdd}

* bench references
vvth vth_source 0 0.25
rvth vth_source vth 1k
vref_meter ibias iref_node 0
iref iref_node 0 10u

* spad and bump
vcathode cathode 0 {spad_vbr + spad_vex}
xspad anode cathode trigger kq_spad vbr={spad_vbr}
cbump anode 0 0.5p

* the quench pmos holds the anode at vddh after reset, and the operating point
* finds no solution from a grounded anode, so it is held there during the
* operating point
.ic v(anode)={vddh}

* reset pulse and gate, through stdcell drivers on the bench supply
xrst_driver rst rst_source vbench 0 sg13g2_buf_2
xgate_driver gate gate_source vbench 0 sg13g2_buf_2

* next stages of stop and ready
xstop_load stop_q stop_qn stop vbench vbench vbench 0 sg13g2_dfrbp_1
cstop_load stop 0 20f
xready_load ready_n ready vbench 0 sg13g2_inv_1

xdut anode gate rst stop ready vth ibias vddh vdd 0 kq_channel
