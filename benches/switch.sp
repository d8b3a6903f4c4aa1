kq_switch and kq_rsense: arming, avalanche, quench
.include ../build/cells/kq_switch.spice
.include ../build/cells/kq_rsense.spice

vvddh vddh 0 {vddh}
* stand-ins for the kq_ls_up output inverters
varm_b arm_b 0 pwl(0 {vddh} 2n {vddh} 2.1n 0 9n 0 9.1n {vddh})
vassist_b assist_b 0 pwl(0 {vddh} 2n {vddh} 2.1n 0 9n 0 9.1n {vddh})
xarm_p arm_h arm_b vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1
xarm_n arm_h arm_b 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xassist_p assist_h assist_b vddh vddh sg13_hv_pmos w=2u l=0.4u ng=1
xassist_n assist_h assist_b 0 0 sg13_hv_nmos w=1u l=0.45u ng=1

xdut anode sense_low arm_h assist_h assist_on_h vddh 0 kq_switch
xsense anode sense_low 0 kq_rsense

* anode: spad junction, bump, comparator input and top wiring
xspad anode 0 cparasitic c=2p
xbump anode 0 cparasitic c=0.5p
xcomp_in anode 0 cparasitic c=0.1p

* comparator clamp gate
xclamp 0 assist_on_h 0 0 sg13_hv_nmos w=2u l=0.45u ng=1

* avalanche stand-in: 2 mA, ended as arm_h falls so that the quench pmos lifts the anode alone
iavalanche 0 anode pwl(0 0 6n 0 6.3n 2m 9n 2m 9.3n 0)

.tran 5p 14n 0 10p

.control
set num_threads=1
save v(anode) v(arm_h) v(assist_h) v(vddh) v(xdut.quench_gate) v(xdut.arm_gate) v(xdut.assist_gate) v(assist_on_h)
run
let half = v(vddh)[0] / 2
let near = v(vddh)[0] - 0.2

let pulldown_s = -1
meas tran pulldown_s trig v(arm_h) val=$&half rise=1 targ v(anode) val=0.1 fall=1
if pulldown_s > 0
  let pulldown_ns = pulldown_s * 1e9
  print pulldown_ns
else
  echo pulldown_ns = failed
end

let assist_s = -1
meas tran assist_s trig v(xdut.assist_gate) val=$&half rise=1 targ v(xdut.assist_gate) val=$&half fall=1
if assist_s > 0
  let assist_ns = assist_s * 1e9
  print assist_ns
else
  echo assist_ns = failed
end

let pullup_s = -1
meas tran pullup_s trig v(arm_h) val=$&half fall=1 targ v(anode) val=$&near rise=1
if pullup_s > 0
  let pullup_ns = pullup_s * 1e9
  print pullup_ns
else
  echo pullup_ns = failed
end

meas tran anode_peak_v max v(anode) from=6n to=9n

* a device conducts once its gate overdrive passes 0.4 V
let pmos_on = (v(vddh) - v(xdut.quench_gate)) gt 0.4
let nmos_on = (v(xdut.arm_gate) gt 0.4) or (v(xdut.assist_gate) gt 0.4)
let both_on = pmos_on * nmos_on
meas tran overlap_s integ both_on from=0 to=14n
let overlap_ps = overlap_s * 1e12
print overlap_ps
if overlap_s > 30e-12
  echo overlap = 1
else
  echo overlap = 0
end
rusage totaltime
.endc
.end
