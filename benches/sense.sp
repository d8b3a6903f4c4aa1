Kotan-Quench sense path: anode to vss through kq_rsense and the arm NMOS
.include ../build/cells/kq_switch.spice
.include ../build/cells/kq_rsense.spice

vvddh vddh 0 {vddh}

* kq_ls_up output inverters, arm high and assist low from the start
varm_b arm_b 0 pwl(0 {vddh} 1n {vddh} 1.1n 0)
vassist_b assist_b 0 {vddh}
xarm_p arm_h arm_b vddh vddh sg13_hv_pmos w=4u l=0.45u ng=2
xarm_n arm_h arm_b 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xassist_p assist_h assist_b vddh vddh sg13_hv_pmos w=4u l=0.45u ng=2
xassist_n assist_h assist_b 0 0 sg13_hv_nmos w=2u l=0.45u ng=1

xdut anode sense_low arm_h assist_h assist_on_h vddh 0 kq_switch
xsense anode sense_low 0 kq_rsense
xclamp 0 assist_on_h 0 0 sg13_hv_nmos w=2u l=0.45u ng=1

* 2 mA avalanche current held until the path has settled
iavalanche 0 anode pwl(0 0 5n 0 5.5n 2m)
cspad anode 0 2p

.tran 10p 30n 0 50p
.control
set num_threads=1
run
let anode_v = -1
let low_v = -1
meas tran anode_v avg v(anode) from=25n to=30n
meas tran low_v avg v(sense_low) from=25n to=30n
if (anode_v > 0) & (low_v > 0)
  let path_ohm = anode_v / 2m
  let rsense_ohm = (anode_v - low_v) / 2m
  let arm_ohm = low_v / 2m
  print path_ohm rsense_ohm arm_ohm
else
  echo path_ohm = failed
  echo rsense_ohm = failed
  echo arm_ohm = failed
end
rusage totaltime
.endc
.end
