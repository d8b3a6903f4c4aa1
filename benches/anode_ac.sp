kq_switch, kq_rsense and kq_comp: capacitance on the anode while armed
.include ../build/cells/kq_switch.spice
.include ../build/cells/kq_rsense.spice
.include ../build/cells/kq_comp.spice
.include ../build/cells/kq_bias.spice
.include ../build/cells/kq_ls_up.spice
.include ../build/cells/kq_ls_down.spice
.include ../build/cells/kq_holdoff.spice

vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}

* controller outputs while armed after the assist: arm and en high, assist low
varm arm 0 {vdd}
vassist assist 0 0
ven en 0 {vdd}
xup_arm arm arm_h vdd vddh 0 kq_ls_up
xup_assist assist assist_h vdd vddh 0 kq_ls_up
xup_en en en_h vdd vddh 0 kq_ls_up

* bench references
vvth vth_source 0 0.25
rvth vth_source vth 1k
vreference ibias reference_meter 0
ireference reference_meter 0 10u

* the channel's blocks on the anode and their next stages, without the diode and bump
xswitch anode sense_low arm_h assist_h assist_on_h vddh 0 kq_switch
xrsense anode sense_low 0 kq_rsense
xcomp anode vth tail pload awake_h assist_on_h assist_h hit_h hit_hb late_h late_hb vddh 0 kq_comp
xbias ibias en_h tail pload ihold1 ihold2 awake_h awake_hb vddh 0 kq_bias
xdown_hit hit_hb hit_h hit_n vdd vddh 0 kq_ls_down
xdown_awake awake_h awake_hb awake vdd vddh 0 kq_ls_down
xdown_late late_h late_hb late vdd vddh 0 kq_ls_down
xhold 0 ihold1 done_hold vdd 0 kq_holdoff
xwatch 0 ihold2 done_watch vdd 0 kq_holdoff

* estimated routes of the channel
xwire_anode anode 0 cparasitic c=30f
xwire_sense sense_low 0 cparasitic c=10f
xwire_vth vth 0 cparasitic c=15f
xwire_tail tail 0 cparasitic c=5f
xwire_ihold1 ihold1 0 cparasitic c=5f
xwire_ihold2 ihold2 0 cparasitic c=5f

* anode held at the threshold, probed at 100 MHz
vprobe anode 0 dc 0.25 ac 1

.control
set num_threads=1
op
let half = v(vddh) / 2
if (v(arm_h) > half) & (v(en_h) > half) & (v(awake_h) > half) & (v(assist_h) < half) & (v(assist_on_h) < half)
  set armed = 1
end
ac lin 1 100meg 100meg
if $?armed
  let c_node_pf = -imag(i(vprobe)) / (2 * pi * 100e6) * 1e12
  let g_node_ms = -real(i(vprobe)) * 1e3
  print c_node_pf g_node_ms
else
  echo c_node_pf = failed
end
.endc
.end
