kq_comp: sleep, clamp, release, anode ramps and offset
.include ../build/cells/kq_comp.spice
.include ../build/cells/kq_bias.spice

* supplies, the comparator on its own so that its current is measured alone
vdut vddh_dut 0 {vddh}
vbias vddh_bias 0 {vddh}
vbench vbench 0 {vdd}

* enable, awake and assist from hv inverters
ven_b en_b 0 pwl(0 {vddh} 5n {vddh} 5.1n 0)
vawake_b awake_b 0 pwl(0 {vddh} 7n {vddh} 7.1n 0)
vassist_b assist_b 0 pwl(0 {vddh} 5.5n {vddh} 5.6n 0 7.5n 0 7.6n {vddh})
xen_p en_h en_b vddh_bias vddh_bias sg13_hv_pmos w=2u l=0.4u ng=1
xen_n en_h en_b 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xawake_p awake_h awake_b vddh_bias vddh_bias sg13_hv_pmos w=2u l=0.4u ng=1
xawake_n awake_h awake_b 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xassist_p assist_on_h assist_b vddh_bias vddh_bias sg13_hv_pmos w=2u l=0.4u ng=1
xassist_n assist_on_h assist_b 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

* tail and stage-2 load bias from kq_bias, on the bias supply
vreference ibias reference_meter 0
ireference reference_meter 0 10u
xbias ibias en_h tail_switched pload ihold1 ihold2 bias_awake_h bias_awake_hb vddh_bias 0 kq_bias
vtail tail_switched tail 0
xwire_tail tail 0 cparasitic c=5f
xwire_pload pload 0 cparasitic c=5f
xhold1 ihold1 ihold1 vbench vbench sg13_lv_pmos w=1u l=2u ng=1
xhold2 ihold2 ihold2 vbench vbench sg13_lv_pmos w=1u l=2u ng=1
xbias_awake 0 bias_awake_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xbias_awake_b 0 bias_awake_hb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

* assist_h follows en, as it does while arming
xassist_h_p assist_h en_b vddh_bias vddh_bias sg13_hv_pmos w=2u l=0.4u ng=1
xassist_h_n assist_h en_b 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xwire_assist_h assist_h 0 cparasitic c=10f

* threshold
vvth vth 0 0.25
rvth vth inn 1k
xwire_inn inn 0 cparasitic c=15f

* anode: sleep at vddh, assist pull-down, avalanche ramp up and down, a slow sweep,
* then the ramp of a weak avalanche to 0.45 V
vanode anode 0 pwl(0 {vddh} 6n {vddh} 6.5n 0 12n 0 12.5n 0.7 16n 0.7 16.5n 0
+ 20n 0 20.5n 0.2 22n 0.2 122n 0.3 222n 0.2
+ 222.5n 0 228n 0 228.5n 0.45 232n 0.45 232.5n 0)
ranode anode inp 100

xdut inp inn tail pload awake_h assist_on_h assist_h hit_h hit_hb late_h late_hb vddh_dut 0 kq_comp

* kq_ls_down inputs and wire
xload_hit vbench hit_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xload_hitb vbench hit_hb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xwire_hit hit_h 0 cparasitic c=5f
xwire_hitb hit_hb 0 cparasitic c=5f
xload_late vbench late_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xload_lateb vbench late_hb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xwire_late late_h 0 cparasitic c=5f
xwire_lateb late_hb 0 cparasitic c=5f

.tran 5p 236n 0 20p

.control
set num_threads=1
save v(inp) v(inn) v(tail) v(hit_h) v(hit_hb) v(late_h) v(assist_on_h) v(vddh_dut) i(vdut) i(vtail)
+ v(xdut.mirror) v(xdut.preamp_out) v(xdut.gain_out)
run
let half = v(vddh_dut)[0] / 2
let difference = v(inp) - v(inn)

let rise_s = -1
meas tran rise_s trig difference val=0 rise=1 td=11n targ v(hit_h) val=$&half rise=1 td=11n
if rise_s > 0
  let rise_delay_ns = rise_s * 1e9
  print rise_delay_ns
else
  echo rise_delay_ns = failed
end

let fall_s = -1
meas tran fall_s trig difference val=0 fall=1 td=15n targ v(hit_h) val=$&half fall=1 td=15n
if fall_s > 0
  let fall_delay_ns = fall_s * 1e9
  print fall_delay_ns
else
  echo fall_delay_ns = failed
end

* clamp release with the anode below vth
let release_s = -1
meas tran release_s trig v(assist_on_h) val=$&half fall=1 targ v(hit_h) val=$&half fall=1
if release_s > 0
  let release_ns = release_s * 1e9
  print release_ns
else
  echo release_ns = failed
end

* release timer: late_h must come well after the "below" report
let late_s = -1
meas tran late_s trig v(assist_on_h) val=$&half fall=1 targ v(late_h) val=$&half rise=1
if (late_s > 0) & (release_s > 0)
  let late_ns = late_s * 1e9
  let late_margin_ns = (late_s - release_s) * 1e9
  print late_ns late_margin_ns
else
  echo late_margin_ns = failed
end

* hit_h must hold high from sleep through wake-up until the assist ends
let clamp_end = -1
meas tran clamp_end when v(assist_on_h)=$&half fall=1
let clamp_ok = 0
if clamp_end > 0
  meas tran hit_low min v(hit_h) from=1n to=$&clamp_end
  meas tran hitb_high max v(hit_hb) from=1n to=$&clamp_end
  if (hit_low > 0.9 * v(vddh_dut)[0]) & (hitb_high < 0.1 * v(vddh_dut)[0])
    let clamp_ok = 1
  end
end
print clamp_ok

* currents, vddh pin of the comparator and the tail
meas tran sleep_a avg i(vdut) from=1n to=4.5n
let sleep_na = -sleep_a * 1e9
print sleep_na
meas tran below_a avg i(vdut) from=11n to=12n
meas tran above_a avg i(vdut) from=14n to=16n
meas tran tail_below_a avg i(vtail) from=11n to=12n
meas tran tail_above_a avg i(vtail) from=14n to=16n
let stage2_current_below_ua = -below_a * 1e6
let stage2_current_above_ua = -above_a * 1e6
let supply_below_ua = (tail_below_a - below_a) * 1e6
let supply_above_ua = (tail_above_a - above_a) * 1e6
print stage2_current_below_ua stage2_current_above_ua supply_below_ua supply_above_ua

* slow sweep at 1 mV/ns, up and down trips averaged to cancel the delay
let trip_up = -1
let trip_down = -1
meas tran trip_up find difference when v(hit_h)=$&half rise=1 td=22n
meas tran trip_down find difference when v(hit_h)=$&half fall=1 td=122n
if (trip_up > -1) & (trip_down > -1)
  let offset_mv = (trip_up + trip_down) / 2 * 1000
  let hysteresis_mv = (trip_up - trip_down) * 1000
  print offset_mv hysteresis_mv
else
  echo offset_mv = failed
end

* largest terminal difference seen by the input pair
let stress_max_v = vecmax(abs(v(inp) - v(tail)))
let pair_other = vecmax(abs(v(inn) - v(tail)))
if pair_other > stress_max_v
  let stress_max_v = pair_other
end
let pair_other = vecmax(abs(v(inp) - v(xdut.mirror)))
if pair_other > stress_max_v
  let stress_max_v = pair_other
end
let pair_other = vecmax(abs(v(tail) - v(xdut.mirror)))
if pair_other > stress_max_v
  let stress_max_v = pair_other
end
let pair_other = vecmax(abs(v(tail) - v(xdut.preamp_out)))
if pair_other > stress_max_v
  let stress_max_v = pair_other
end
let tail_max_v = vecmax(v(tail))
print stress_max_v tail_max_v

* weak avalanche, overdrive 0.2 V
let weak_s = -1
meas tran weak_s trig difference val=0 rise=1 td=225n targ v(hit_h) val=$&half rise=1 td=225n
if weak_s > 0
  let rise_delay_weak_ns = weak_s * 1e9
  print rise_delay_weak_ns
else
  echo rise_delay_weak_ns = failed
end

rusage cputime
.endc
.end
