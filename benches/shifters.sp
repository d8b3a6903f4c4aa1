level shifters kq_ls_up and kq_ls_down
.include ../build/cells/kq_ls_up.spice
.include ../build/cells/kq_ls_down.spice

* supplies, one source per shifter so that its current is its own
vvdd vdd 0 {vdd}
vup_h up_vddh 0 {vddh}
vdown_h down_vddh 0 {vddh}
vbench vbench 0 {vdd}
vbench_h vbench_h 0 {vddh}

* half-swing references for the measures
vhalf half 0 {vdd/2}
vhalf_h half_h 0 {vddh/2}

* up shifter driven by a stdcell, loaded by a driver inverter of the switch stage
vup_src up_src 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
xup_drive up_in up_src vbench 0 sg13g2_buf_2
xup up_in up_out vdd up_vddh 0 kq_ls_up
xload_p load_out up_out vbench_h vbench_h sg13_hv_pmos w=4u l=0.45u ng=1
xload_n load_out up_out 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xload_wire up_out 0 cparasitic c=10f

* up shifter whose vdd collapses while its input is high
vgone gone_vdd 0 pwl(0 {vdd} 20n {vdd} 22n 0)
vgone_h gone_vddh 0 {vddh}
xgone_drive gone_in gone_vdd gone_vdd 0 sg13g2_buf_2
xgone gone_in gone_out gone_vdd gone_vddh 0 kq_ls_up
xgone_load_p gone_load gone_out vbench_h vbench_h sg13_hv_pmos w=4u l=0.45u ng=1
xgone_load_n gone_load gone_out 0 0 sg13_hv_nmos w=2u l=0.45u ng=1
xgone_wire gone_out 0 cparasitic c=10f

* down shifter driven as the comparator's restoring inverters drive it
vdown_src down_src 0 pwl(0 0 4n 0 4.1n {vddh} 14n {vddh} 14.1n 0)
xchain1_p chain1 down_src vbench_h vbench_h sg13_hv_pmos w=2u l=0.45u ng=1
xchain1_n chain1 down_src 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xchain2_p down_in chain1 vbench_h vbench_h sg13_hv_pmos w=2u l=0.45u ng=1
xchain2_n down_in chain1 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xchain3_p down_inb down_in vbench_h vbench_h sg13_hv_pmos w=2u l=0.45u ng=1
xchain3_n down_inb down_in 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
xdown down_in down_inb down_out vdd down_vddh 0 kq_ls_down
xdown_load1 load1 down_out 0 0 vbench 0 sg13g2_nor3_1
xdown_load2 load2 down_out vbench 0 sg13g2_inv_1
xdown_load3 load3 down_out vbench 0 vbench 0 sg13g2_a21oi_1
xdown_wire down_out 0 cparasitic c=3f

.tran 10p 80n 0 20p
.control
set num_threads=1
save up_in up_out down_in down_out gone_out gone_in xgone.latch_n xgone.latch xup.latch xup.latch_n xdown.latch xdown.latch_n half half_h vup_h#branch vdown_h#branch
run

let up_in_level = v(up_in) - v(half)
let up_out_level = v(up_out) - v(half_h)
let down_in_level = v(down_in) - v(half_h)
let down_out_level = v(down_out) - v(half)

* a measure that finds nothing leaves -1 behind, which is reported as failed
let up_in_rise = -1
let up_out_rise = -1
let up_in_fall = -1
let up_out_fall = -1
let down_in_rise = -1
let down_out_rise = -1
let down_in_fall = -1
let down_out_fall = -1
let out_novdd = -1
meas tran up_in_rise when up_in_level=0 rise=1
meas tran up_out_rise when up_out_level=0 rise=1
meas tran up_in_fall when up_in_level=0 fall=1
meas tran up_out_fall when up_out_level=0 fall=1
meas tran down_in_rise when down_in_level=0 rise=1
meas tran down_out_rise when down_out_level=0 rise=1
meas tran down_in_fall when down_in_level=0 fall=1
meas tran down_out_fall when down_out_level=0 fall=1

* supply currents settle well within the 10 ns plateaus
meas tran up_high_a avg i(vup_h) from=10n to=11.5n
meas tran up_low_a avg i(vup_h) from=36n to=39n
meas tran down_static_a avg i(vdown_h) from=10n to=13.5n

* the weak pull-up needs about 20 ns to flip the latch once vdd is gone
meas tran out_novdd find v(gone_out) at=75n

if (up_in_rise > 0) & (up_out_rise > 0)
  let up_rise_ns = (up_out_rise - up_in_rise)*1e9
  print up_rise_ns
else
  echo up_rise_ns = failed
end
if (up_in_fall > 0) & (up_out_fall > 0)
  let up_fall_ns = (up_out_fall - up_in_fall)*1e9
  print up_fall_ns
else
  echo up_fall_ns = failed
end
if (down_in_rise > 0) & (down_out_rise > 0)
  let down_rise_ns = (down_out_rise - down_in_rise)*1e9
  print down_rise_ns
else
  echo down_rise_ns = failed
end
if (down_in_fall > 0) & (down_out_fall > 0)
  let down_fall_ns = (down_out_fall - down_in_fall)*1e9
  print down_fall_ns
else
  echo down_fall_ns = failed
end
let ls_up_static_ua = -up_high_a*1e6
let ls_up_low_na = -up_low_a*1e9
print ls_up_static_ua ls_up_low_na
if out_novdd > -0.5
  let out_novdd_v = out_novdd
  print out_novdd_v
else
  echo out_novdd_v = failed
end
rusage totaltime
.endc
.end
