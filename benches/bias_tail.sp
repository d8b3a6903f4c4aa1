kq_bias: switched tail current into a replica of the comparator's input pair

* supplies, with separate sources for the loads and the en_h driver
vvddh vddh 0 {vddh}
vdriver_h driver_h 0 {vddh}
vload_h load_h 0 {vddh}
vvdd vdd 0 {vdd}

* bench reference, sunk at all times
vreference ibias reference_meter 0
ireference reference_meter 0 10u

* en_h from an hv inverter as kq_ls_up drives it: asleep, then enabled from 5 ns
ven_source en_source 0 pwl(0 {vddh} 5n {vddh} 5.1n 0)
xen_p en_h en_source driver_h driver_h sg13_hv_pmos w=4u l=0.4u ng=2
xen_n en_h en_source 0 0 sg13_hv_nmos w=2u l=0.45u ng=1

xdut ibias en_h tail pload ihold1 ihold2 awake_h awake_hb vddh 0 kq_bias

* comparator input pair, gates held at 0.25 V, each source on its own meter
vpair_gate pair_gate 0 0.25
vtail_left tail left_source 0
vtail_right tail right_source 0
xpair_left left_drain pair_gate left_source load_h sg13_hv_pmos w=16u l=0.6u ng=2
xpair_right right_drain pair_gate right_source load_h sg13_hv_pmos w=16u l=0.6u ng=2
xleft_diode left_drain left_drain 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xright_diode right_drain right_drain 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

* stage-2 load
xload load_drain pload load_h load_h sg13_hv_pmos w=4u l=1u ng=1
xload_diode load_drain load_drain 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

* kq_holdoff inputs
xhold1 hold1 hold1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1
vihold1 hold1 ihold1 0
xhold2 hold2 hold2 vdd vdd sg13_lv_pmos w=1u l=2u ng=1
vihold2 hold2 ihold2 0

.tran 5p 40n 0 20p

.control
set num_threads=1
save tail en_h vtail_left#branch vtail_right#branch
run

* settled tail current, both halves of the pair
let tail_a = i(vtail_left) + i(vtail_right)
meas tran tail_settled avg tail_a from=30n to=40n
let tail_ua = tail_settled * 1e6
print tail_ua

rusage cputime
.endc
.end
