kq_holdoff: hold-off, reset and idle current
.include ../build/cells/kq_holdoff.spice
.include ../build/cells/kq_bias.spice
.include ../build/cells/kq_comp.spice

vvdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* start from the controller: reset low, a 3 ns gap between two hold-offs
vstart start_src 0 pwl(0 0 5n 0 5.1n {vdd} 65n {vdd} 65.1n 0 68n 0 68.1n {vdd} 128n {vdd} 128.1n 0)
xdrive start start_src vbench 0 sg13g2_buf_2

* timing current from kq_bias's sink, enabled as in hold-off, its tail into kq_comp
* with the anode at vddh
vvddh vddh 0 {vddh}
vreference ibias reference_meter 0
ireference reference_meter 0 10u
ven_source en_source 0 pwl(0 {vddh} 1n {vddh} 1.1n 0)
xen_p en_h en_source vddh vddh sg13_hv_pmos w=4u l=0.4u ng=2
xen_n en_h en_source 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xbias ibias en_h tail pload ihold_sink ihold2 awake_h awake_hb vddh 0 kq_bias
xcomp vddh vth tail pload awake_h 0 0 hit_h hit_hb late_h late_hb vddh 0 kq_comp
vvth vth 0 0.25
vmeter ihold ihold_sink 0
vmeter_watch ihold_watch ihold2 0
xwatch 0 ihold_watch watch_done vdd 0 kq_holdoff

xdut start ihold done vdd 0 kq_holdoff

* two controller inputs
xload done_n done vbench 0 sg13g2_inv_1
xwire done 0 cparasitic c=5f

.tran 10p 160n 0 50p

.control
set num_threads=1
save v(vdd) v(start) v(done) i(vvdd) i(vmeter) i(vmeter_watch)
run
let half = v(vdd)[0] / 2

let start_rise1 = -1
let start_rise2 = -1
let start_fall1 = -1
let done_rise1 = -1
let done_rise2 = -1
let done_fall1 = -1
meas tran start_rise1 when v(start)=$&half rise=1
meas tran start_rise2 when v(start)=$&half rise=2
meas tran start_fall1 when v(start)=$&half fall=1
meas tran done_rise1 when v(done)=$&half rise=1
meas tran done_rise2 when v(done)=$&half rise=2
meas tran done_fall1 when v(done)=$&half fall=1

if start_rise1 > 0 and done_rise1 > start_rise1
  let holdoff_ns = (done_rise1 - start_rise1) * 1e9
  print holdoff_ns
else
  echo holdoff_ns = failed
end

if start_rise2 > 0 and done_rise2 > start_rise2
  let second_holdoff_ns = (done_rise2 - start_rise2) * 1e9
  print second_holdoff_ns
else
  echo second_holdoff_ns = failed
end

if start_fall1 > 0 and done_fall1 > start_fall1
  let reset_ns = (done_fall1 - start_fall1) * 1e9
  print reset_ns
else
  echo reset_ns = failed
end

* count rising crossings of done on the sampled waveform
let done_high = v(done) gt half
let last = length(done_high) - 1
let steps = done_high[1,last] - done_high[0,last-1]
let rising_edges = mean(steps gt 0.5) * last
if abs(rising_edges - 2) < 0.5
  let runt_free = 1
else
  let runt_free = 0
end
print rising_edges
print runt_free

* the timing currents of both timers are excluded
let idle_a = -i(vvdd) - i(vmeter) - i(vmeter_watch)
meas tran idle_avg avg idle_a from=145n to=160n
let idle_na = idle_avg * 1e9
print idle_na
rusage totaltime
.endc
.end
