* Kotan-Quench gated active quenching channel, top level

.include ../build/cells/kq_switch.spice
.include ../build/cells/kq_rsense.spice
.include ../build/cells/kq_comp.spice
.include ../build/cells/kq_bias.spice
.include ../build/cells/kq_ls_up.spice
.include ../build/cells/kq_ls_down.spice
.include ../build/cells/kq_holdoff.spice
.include ../build/cells/kq_stop.spice
.include ../build/cells/kq_ctrl.spice

.subckt kq_channel anode gate rst stop ready vth ibias vddh vdd vss

* switch stage and sense path
xswitch anode sense_low arm_h assist_h assist_on_h vddh vss kq_switch
xrsense anode sense_low vss kq_rsense

* comparator and bias
xcomp anode vth tail pload awake_h assist_on_h assist_h hit_h hit_hb late_h late_hb vddh vss kq_comp
xbias ibias en_h tail pload ihold1 ihold2 awake_h awake_hb vddh vss kq_bias

* level shifters
xup_arm arm arm_h vdd vddh vss kq_ls_up
xup_assist assist assist_h vdd vddh vss kq_ls_up
xup_en en en_h vdd vddh vss kq_ls_up
xdown_hit hit_hb hit_h hit_n vdd vddh vss kq_ls_down
xdown_awake awake_h awake_hb awake vdd vddh vss kq_ls_down
xdown_late late_h late_hb late vdd vddh vss kq_ls_down

* timers
xhold start_hold ihold1 done_hold vdd vss kq_holdoff
xwatch start_watch ihold2 done_watch vdd vss kq_holdoff

* controller and stop latch
xctrl rst gate hit_n awake late stop done_hold done_watch arm assist en start_hold start_watch stop_set_n ready vdd vss kq_ctrl
xstop stop_set_n rst done_hold stop vdd vss kq_stop

* estimated routes between the blocks
* the channel itself is not drawn, so these stay beside the blocks' extracted wiring
xwire_anode anode vss cparasitic c=30f
xwire_vth vth vss cparasitic c=15f
xwire_sense sense_low vss cparasitic c=10f
xwire_arm arm_h vss cparasitic c=10f
xwire_assist assist_h vss cparasitic c=10f
xwire_en en_h vss cparasitic c=10f
xwire_hit hit_n vss cparasitic c=5f
xwire_awake awake vss cparasitic c=5f
xwire_late late vss cparasitic c=5f
xwire_stop_set stop_set_n vss cparasitic c=3f
xwire_tail tail vss cparasitic c=5f
xwire_ihold1 ihold1 vss cparasitic c=5f
xwire_ihold2 ihold2 vss cparasitic c=5f
xwire_stop stop vss cparasitic c=5f
xwire_ready ready vss cparasitic c=5f
.ends kq_channel
