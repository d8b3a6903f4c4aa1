kq_bias: tail, stage-2 load bias, hold-off sinks and wake-up
.include ../build/cells/kq_bias.spice

* supplies, with separate sources for the loads and the en_h driver
vvddh vddh 0 {vddh}
vdriver_h driver_h 0 {vddh}
vload_h load_h 0 {vddh}
vvdd vdd 0 {vdd}

* bench reference, sunk at all times
vreference ibias reference_meter 0
ireference reference_meter 0 10u

* en_h from an hv inverter as kq_ls_up drives it: sleep, enabled 5 ns to 30 ns, sleep
ven_source en_source 0 pwl(0 {vddh} 5n {vddh} 5.1n 0 30n 0 30.1n {vddh})
xen_p en_h en_source driver_h driver_h sg13_hv_pmos w=4u l=0.4u ng=2
xen_n en_h en_source 0 0 sg13_hv_nmos w=2u l=0.45u ng=1

xdut ibias en_h tail pload ihold1 ihold2 awake_h awake_hb vddh 0 kq_bias

* preamp source node stand-in
vtail tail tail_source 0
vtail_source tail_source 0 1.5

* stage-2 load
xload load_drain pload load_h load_h sg13_hv_pmos w=4u l=1u ng=1
vpload load_drain load_source 0
vload_source load_source 0 1.5

* kq_holdoff inputs
xhold1 hold1 hold1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1
vihold1 hold1 ihold1 0
xhold2 hold2 hold2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1
vihold2 hold2 ihold2 0

* awake loads: kq_ls_down input and comparator clamp gates, wiring
xawake_gate1 0 awake_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xawake_gate2 0 awake_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xawake_wire awake_h 0 cparasitic c=5f
xawake_b_gate1 0 awake_hb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xawake_b_gate2 0 awake_hb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xawake_b_wire awake_hb 0 cparasitic c=5f

.tran 5p 100n 0 10p

.control
set num_threads=1
save vddh en_h awake_h awake_hb vvddh#branch vreference#branch vtail#branch vpload#branch vihold1#branch vihold2#branch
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

if (tail_settle_ns > 0) & (awake_ns > 0)
  let awake_after_settle = awake_ns gt tail_settle_ns
  print awake_after_settle
else
  echo awake_after_settle = failed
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
