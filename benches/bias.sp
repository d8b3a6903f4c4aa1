kq_bias: tail, load bias, hold-off currents and wake-up
.include ../build/cells/kq_bias.spice

vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
vbench_h vbench_h 0 {vddh}

* bench reference, sunk from the pin
vref_meter ibias iref_node 0
iref iref_node 0 10u

* en_h from a kq_ls_up output stage: low, high from 20 to 60 ns, low
ven_source en_source 0 pwl(0 {vddh} 20n {vddh} 20.1n 0 60n 0 60.1n {vddh})
xen_p en_h en_source vbench_h vbench_h sg13_hv_pmos w=4u l=0.4u ng=2
xen_n en_h en_source 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xen_wire en_h 0 cparasitic c=10f

xdut ibias en_h tail pload ihold1 ihold2 awake_h awake_hb vddh 0 kq_bias

* preamp source node, stage-2 load and hold-off inputs as stand-ins
vtail_meter tail tail_node 0
vtail_node tail_node 0 1.5
xload load_drain pload vddh vddh sg13_hv_pmos w=4u l=1u ng=1
vload_meter load_drain load_node 0
vload_node load_node 0 1.5
xhold1 ihold1 ihold1 hold1_src vdd sg13_lv_pmos w=1u l=2u ng=1
vhold1_meter vdd hold1_src 0
xhold2 ihold2 ihold2 hold2_src vdd sg13_lv_pmos w=1u l=2u ng=1
vhold2_meter vdd hold2_src 0

* awake loads: kq_ls_down inputs and the comparator clamp
xawake_load1 0 awake_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xawake_load2 0 awake_h 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xawake_load3 0 awake_hb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xawake_load4 0 awake_hb 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xawake_wire awake_h 0 cparasitic c=5f
xawake_bwire awake_hb 0 cparasitic c=5f

.tran 10p 80n 0 20p
.control
set num_threads=1
save v(en_h) v(awake_h) v(awake_hb) v(vddh) i(vvddh) i(vref_meter) i(vtail_meter) i(vload_meter) i(vhold1_meter) i(vhold2_meter)
run
let half = v(vddh)[0] / 2

* currents from the supply and into each output, in uA, positive as drawn
let supply = -i(vvddh) * 1e6
let reference = i(vref_meter) * 1e6
let tail = i(vtail_meter) * 1e6
let load = i(vload_meter) * 1e6
let hold1 = i(vhold1_meter) * 1e6
let hold2 = i(vhold2_meter) * 1e6

let tail_ua = -1
let pload_ua = -1
let ihold1_ua = -1
let ihold2_ua = -1
let enabled_total = -1
let sleep_total = -1
let en_rise = -1
let awake_rise = -1
let en_fall = -1
let awake_fall = -1
meas tran tail_ua avg tail from=50n to=59n
meas tran pload_ua avg load from=50n to=59n
meas tran ihold1_ua avg hold1 from=50n to=59n
meas tran ihold2_ua avg hold2 from=50n to=59n
meas tran enabled_total avg supply from=50n to=59n
meas tran sleep_total avg supply from=12n to=19n
meas tran sleep_reference avg reference from=12n to=19n
meas tran en_rise when v(en_h)=half rise=1
meas tran awake_rise when v(awake_h)=half rise=1
meas tran en_fall when v(en_h)=half fall=1
meas tran awake_fall when v(awake_h)=half fall=1
let tail_low = 0.95 * tail_ua
let tail_high = 1.05 * tail_ua
let settle = -1
meas tran settle when tail=tail_low rise=1 from=20n

if (tail_ua > 0) & (pload_ua > 0) & (ihold1_ua > 0) & (ihold2_ua > 0)
  print tail_ua pload_ua ihold1_ua ihold2_ua
  let enabled_ua = enabled_total - tail_ua - pload_ua - 10
  print enabled_ua
else
  echo tail_ua = failed
end
if (en_rise > 0) & (awake_rise > 0) & (settle > 0)
  let awake_ns = (awake_rise - en_rise) * 1e9
  let tail_settle_ns = (settle - en_rise) * 1e9
  let awake_after_settle = awake_rise gt settle
  print awake_ns tail_settle_ns awake_after_settle
else
  echo awake_ns = failed
  echo tail_settle_ns = failed
  echo awake_after_settle = failed
end
if (en_fall > 0) & (awake_fall > 0)
  let awake_off_ns = (awake_fall - en_fall) * 1e9
  print awake_off_ns
else
  echo awake_off_ns = failed
end
let sleep_na = (sleep_total - sleep_reference) * 1e3
print sleep_na
rusage totaltime
.endc
.end
