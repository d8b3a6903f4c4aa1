Kotan-Quench weak avalanche: analog path with its shifters, anode peak set to 0.45 V
.include ../build/cells/kq_switch.spice
.include ../build/cells/kq_rsense.spice
.include ../build/cells/kq_comp.spice
.include ../build/cells/kq_bias.spice
.include ../build/cells/kq_ls_up.spice
.include ../build/cells/kq_ls_down.spice
.include spad.sp
.param spad_vbr=20 spad_vex=1.34 vth_level=1.5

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
