kq_bias: tail, stage-2 load bias, hold-off sinks and wake-up
.include ../build/cells/kq_bias.spice
.include ../build/cells/kq_comp.spice
.include ../build/cells/kq_switch.spice
.include ../build/cells/kq_rsense.spice
.include ../build/cells/kq_ls_up.spice

* supplies, with separate sources for the loads and the en_h driver
vvddh vddh 0 {vddh}
vdriver_h driver_h 0 {vddh}
vload_h load_h 0 {vddh}
vvdd vdd 0 {vdd}

* bench reference, sunk at all times
vreference ibias reference_meter 0
ireference reference_meter 0 10u

* arm, assist and en through their shifters from cells of the kind the controller ends in:
* sleep, armed 5 ns to 30 ns, sleep; arm and assist follow en by about the controller's own
* logic depth, so that the anode falls as late after en_h as it does in the channel
vbench vbench 0 {vdd}
venable_source enable_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 30n 0 30.1n {vdd})
xen_driver en enable_source vbench 0 sg13g2_inv_1
xarm_source arm_source enable_source vbench 0 sg13g2_inv_1
xarm_delay arm_delayed arm_source vbench 0 sg13g2_buf_1
xarm_driver arm arm_delayed vbench 0 sg13g2_buf_1
xassist_delay assist_source arm_source vbench 0 sg13g2_dlygate4sd3_1
xassist_driver assist assist_source vbench 0 sg13g2_buf_1
xup_arm arm arm_h vdd driver_h 0 kq_ls_up
xup_assist assist assist_h vdd driver_h 0 kq_ls_up
xup_en en en_h vdd driver_h 0 kq_ls_up
xwire_arm arm_h 0 cparasitic c=10f
xwire_assist assist_h 0 cparasitic c=10f
xwire_en en_h 0 cparasitic c=10f

xdut ibias en_h tail pload ihold1 ihold2 awake_h awake_hb vddh 0 kq_bias

* the comparator's pair on the tail, its anode pulled down by the switch stage and the sense
* path as at the first arming, with the diode's junction and the bump on it
vtail tail tail_comp 0
xswitch anode sense_low arm_h assist_h assist_on_h driver_h 0 kq_switch
xrsense anode sense_low 0 kq_rsense
canode anode 0 2.5p
.ic v(anode)={vddh}
vvth vth_source 0 0.25
rvth vth_source vth 1k
xwire_anode anode 0 cparasitic c=30f
xwire_vth vth 0 cparasitic c=15f
vcomp_h comp_h 0 {vddh}
xcomp anode vth tail_comp pload awake_h assist_on_h assist_h hit_h hit_hb late_h late_hb comp_h 0 kq_comp

* stage-2 load
xload load_drain pload load_h load_h sg13_hv_pmos w=4u l=1u ng=1
vpload load_drain load_source 0
vload_source load_source 0 1.5

* kq_holdoff inputs
xhold1 hold1 hold1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1
vihold1 hold1 ihold1 0
xhold2 hold2 hold2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1
vihold2 hold2 ihold2 0

* awake loads: kq_ls_down inputs and wiring, the comparator's clamp gates are in xcomp
xawake_gate 0 awake_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xawake_wire awake_h 0 cparasitic c=5f
xawake_b_gate 0 awake_hb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xawake_b_wire awake_hb 0 cparasitic c=5f

* comparator output loads: kq_ls_down inputs
xhit_gate 0 hit_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xhit_b_gate 0 hit_hb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlate_gate 0 late_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xlate_b_gate 0 late_hb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

.tran 5p 100n 0 10p

.control
set num_threads=1
save v(xcomp.release_b) vddh en_h awake_h awake_hb assist_on_h anode arm_h assist_h vvddh#branch vreference#branch vtail#branch vpload#branch vihold1#branch vihold2#branch
run
let half = v(vddh)[0] / 2

* enabled figures, settled
meas tran tail_a avg i(vtail) from=20n to=29n
meas tran pload_a avg i(vpload) from=20n to=29n
meas tran ihold1_a avg i(vihold1) from=20n to=29n
meas tran ihold2_a avg i(vihold2) from=20n to=29n
let tail_ua = tail_a * 1e6
let pload_ua = pload_a * 1e6
let ihold1_ua = ihold1_a * 1e6
let ihold2_ua = ihold2_a * 1e6
print tail_ua pload_ua ihold1_ua ihold2_ua

let en_rise = -1
meas tran en_rise when v(en_h)=$&half rise=1

* last exit from the 5 % band before en_h falls
let tail_error = abs(i(vtail) / tail_a - 1)
let settle_s = -1
meas tran settle_s when tail_error=0.05 cross=last from=4n to=29n
let tail_settle_ns = -1
if (settle_s > 0) & (en_rise > 0)
  let tail_settle_ns = (settle_s - en_rise) * 1e9
  print tail_settle_ns
else
  echo tail_settle_ns = failed
end

let pload_error = abs(i(vpload) / pload_a - 1)
let pload_settle_s = -1
meas tran pload_settle_s when pload_error=0.05 cross=last from=4n to=29n
if (pload_settle_s > 0) & (en_rise > 0)
  let pload_settle_ns = (pload_settle_s - en_rise) * 1e9
  print pload_settle_ns
else
  echo pload_settle_ns = failed
end

let awake_s = -1
meas tran awake_s when v(awake_h)=$&half rise=1
let awake_ns = -1
if (awake_s > 0) & (en_rise > 0)
  let awake_ns = (awake_s - en_rise) * 1e9
  print awake_ns
else
  echo awake_ns = failed
end

* the comparator is released once awake and its clamp has let go, about 0.3 ns after the
* assist, which release_b marks inside kq_comp
let assist_end = -1
let clamp_end = -1
meas tran assist_end when v(assist_on_h)=$&half fall=1
meas tran clamp_end when v(xcomp.release_b)=$&half rise=1
if (settle_s > 0) & (awake_s > 0) & (assist_end > 0) & (clamp_end > assist_end)
  let release_s = awake_s
  if clamp_end > awake_s
    let release_s = clamp_end
  end
  let release_ns = (release_s - en_rise) * 1e9
  let awake_after_settle = awake_s gt settle_s
  let release_after_settle = release_s gt settle_s
  let release_margin_ns = (release_s - settle_s) * 1e9
  print release_ns awake_after_settle release_after_settle release_margin_ns
else
  echo release_after_settle = failed
end

let en_fall = -1
let awake_fall = -1
meas tran en_fall when v(en_h)=$&half fall=1
meas tran awake_fall when v(awake_h)=$&half fall=1
if (en_fall > 0) & (awake_fall > en_fall)
  let awake_fall_ns = (awake_fall - en_fall) * 1e9
  print awake_fall_ns
else
  echo awake_fall_ns = failed
end

* vddh current less the reference, and less the tail, the only output fed from vddh
let vddh_a = -i(vvddh) - i(vreference)
meas tran enabled_a avg vddh_a from=20n to=29n
meas tran sleep_a avg vddh_a from=80n to=100n
let enabled_ua = (enabled_a - tail_a) * 1e6
let sleep_na = sleep_a * 1e9
print enabled_ua sleep_na

rusage cputime
.endc
.end
