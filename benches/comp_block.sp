kq_comp alone: anode ramp to hit_h, bias from bench mirrors

* supplies, the comparator on its own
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

* tail: 40 uA mirror, switched by en
itail_reference tail_gate 0 40u
xtail_diode tail_gate tail_gate vddh_bias vddh_bias sg13_hv_pmos w=8u l=2u ng=2
xtail_mirror tail_drain tail_gate vddh_bias vddh_bias sg13_hv_pmos w=8u l=2u ng=2
xtail_switch tail en_b tail_drain vddh_bias sg13_hv_pmos w=4u l=0.4u ng=1
xwire_tail tail 0 cparasitic c=5f

* stage-2 load bias: 20 uA diode
iload_reference pload 0 20u
xload_diode pload pload vddh_bias vddh_bias sg13_hv_pmos w=4u l=1u ng=1
xwire_pload pload 0 cparasitic c=5f

* assist_h follows en, as it does while arming
xassist_h_p assist_h en_b vddh_bias vddh_bias sg13_hv_pmos w=2u l=0.4u ng=1
xassist_h_n assist_h en_b 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xwire_assist_h assist_h 0 cparasitic c=10f

* threshold
vvth vth 0 0.25
rvth vth inn 1k
xwire_inn inn 0 cparasitic c=15f

* anode: sleep at vddh, assist pull-down, then an avalanche ramp up and down
vanode anode 0 pwl(0 {vddh} 6n {vddh} 6.5n 0 12n 0 12.5n 0.7 16n 0.7 16.5n 0)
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

.tran 5p 20n 0 20p

.control
set num_threads=1
save v(inp) v(inn) v(hit_h) v(vddh_dut)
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

rusage cputime
.endc
.end
