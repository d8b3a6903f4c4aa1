* weak-avalanche fixture: supplies, bench references, spad with bump and one onset at 20 ns,
* analog path with its shifters, controller stand-ins, loads

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vbench vbench 0 {vdd}
vhalf half 0 {vdd / 2}

* bench references
vvth vth_source 0 {vth_level}
rvth vth_source vth 1k
iref ibias 0 10u

* spad and bump
vcathode cathode 0 {spad_vbr + spad_vex}
xspad anode cathode trigger kq_spad vbr={spad_vbr}
cbump anode 0 0.5p
.ic v(anode)={vddh}
vtrigger trigger 0 pwl(0 0 20n 0 20.05n 1 20.55n 1 20.6n 0)

* controller outputs, driven by cells of the kind the controller ends in
venable_source enable_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vassist_source assist_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 12n 0 12.1n {vdd})
xarm_driver arm enable_source vbench 0 sg13g2_inv_1
xen_driver en enable_source vbench 0 sg13g2_inv_1
xassist_driver assist assist_source vbench 0 sg13g2_inv_1

* analog path as in the channel
xswitch anode sense_low arm_h assist_h assist_on_h vddh 0 kq_switch
xrsense anode sense_low 0 kq_rsense
xcomp anode vth tail pload awake_h assist_on_h assist_h hit_h hit_hb late_h late_hb vddh 0 kq_comp
xbias ibias en_h tail pload ihold1 ihold2 awake_h awake_hb vddh 0 kq_bias
xup_arm arm arm_h vdd vddh 0 kq_ls_up
xup_assist assist assist_h vdd vddh 0 kq_ls_up
xup_en en en_h vdd vddh 0 kq_ls_up
xdown_hit hit_hb hit_h hit_n vdd vddh 0 kq_ls_down
xdown_awake awake_h awake_hb awake vdd vddh 0 kq_ls_down
xdown_late late_h late_hb late vdd vddh 0 kq_ls_down

* controller input loads and hold-off bias loads
xhit_load1 hit_load1 awake hit_n ready_stand_in vbench 0 sg13g2_a21oi_1
xhit_load2 hit_load2 hit_n vbench 0 sg13g2_inv_1
vready_stand_in ready_stand_in 0 0
xhold_load1 ihold1 ihold1 vdd vdd sg13_lv_pmos w=1u l=2u
xhold_load2 ihold2 ihold2 vdd vdd sg13_lv_pmos w=1u l=2u

* wire loads as in the channel
xwire_anode anode 0 cparasitic c=30f
xwire_vth vth 0 cparasitic c=15f
xwire_arm arm_h 0 cparasitic c=10f
xwire_assist assist_h 0 cparasitic c=10f
xwire_en en_h 0 cparasitic c=10f
xwire_hit hit_n 0 cparasitic c=5f
