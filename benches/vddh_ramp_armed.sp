Kotan-Quench vddh down to 0 V and back up with the cathode bias on, gate open as vddh falls
.include ../cells/kq_channel.spice
.include spad.sp
.param spad_vbr=20 spad_vex=1.34
.include stimulus.inc

vrst_source rst_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
* gate open from 20 ns, closed at 2.7 us while vddh is at 0 V
vgate_source gate_source 0 pwl(0 0 20n 0 20.1n {vdd} 2.7u {vdd} 2.7001u 0)

* dark counts every 25 ns while vddh falls and stays at 0 V
* none while it rises, since a count that ends right at the latching current stalls the
* bench diode's latch (timestep too small at ss_hot)
vtrigger trigger 0 pulse(0 1 200n 50p 50p 500p 25n 120)

* steps of at most 0.5 ns, since with 1 ns the run at tt stopped at 0.88 us with a timestep too small
.tran 1n 6u 0 0.5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(anode) v(vddh) v(vdd) v(gate) v(stop) v(ready) v(trigger) i(vcathode) v(xspad.state)
save v(xdut.arm) v(xdut.hit_n) v(xdut.late)

* stimulus.inc holds vddh at its corner value, so the ramp is written over that source
* (down from 200 ns to 2.2 us, 1 us at 0 V, back up by 5.2 us)
let corner_vddh = @vddh[dc]
alter @vddh[pwl] = [ 0 $&corner_vddh 200n $&corner_vddh 2.2u 0 3.2u 0 5.2u $&corner_vddh ]
run
rusage totaltime

let ispad = -i(vcathode)
let state = v(xspad.state)
let samples = length(time)
let index = vector(samples)
let last = samples - 1
let half = v(vdd)[0] / 2

* held avalanche while vddh is at 0 V
meas tran held_a avg ispad from=2.3u to=2.7u
meas tran held_anode_v avg v(anode) from=2.3u to=2.7u
meas tran held_state avg state from=2.3u to=2.7u
let held_ma = held_a * 1e3
let latched = held_state gt 0.99
print held_ma latched

* start and end of the avalanche, from the diode's own latch and taken at the samples;
* the current alone dips under the latching current as the anode jumps
if latched
  let start_index = vecmax(((state lt 0.5) and (time lt 2.3u)) * index) + 1
  let start_at = time[$&start_index]
  let start_vddh_v = v(vddh)[$&start_index]
  let start_anode_v = v(anode)[$&start_index]
  print start_vddh_v start_anode_v
  let ended = (state lt 0.5) and (time gt 3.2u)
  let end_index = vecmin(ended * index + (1 - ended) * samples)
  if end_index < samples
    let end_at = time[$&end_index]
    let end_vddh_v = v(vddh)[$&end_index]
    let avalanche_us = (end_at - start_at) * 1e6
    print end_vddh_v avalanche_us
    meas tran peak_a max ispad from=$&start_at to=$&end_at
    meas tran charge_c integ ispad from=$&start_at to=$&end_at
    let peak_ma = peak_a * 1e3
    let charge_nc = charge_c * 1e9
    print peak_ma charge_nc
  else
    echo end_vddh_v = failed
    echo avalanche_us = failed
    echo peak_ma = failed
    echo charge_nc = failed
  end
else
  echo start_vddh_v = failed
  echo start_anode_v = failed
  echo end_vddh_v = failed
  echo avalanche_us = failed
  echo peak_ma = failed
  echo charge_nc = failed
end

* stop edges before and after vddh starts to rise, and the sleep state 0.5 us after the ramp
let high = v(stop) gt half
let rises = high[1,$&last] gt high[0,$&last - 1]
let falling = time[1,$&last] lt 3.2u
let stops_down = mean(rises * falling) * length(rises)
let stops_up = mean(rises * (1 - falling)) * length(rises)
print stops_down stops_up
meas tran anode_end_v avg v(anode) from=5.7u to=6u
meas tran spad_end_a avg ispad from=5.7u to=6u
meas tran stop_end_v max v(stop) from=5.7u to=6u
meas tran ready_end_v max v(ready) from=5.7u to=6u
let spad_end_ua = spad_end_a * 1e6
print spad_end_ua
let anode = v(anode)
let vddh = v(vddh)
let stop = v(stop)
let ready = v(ready)
let gate = v(gate)
let arm = v(xdut.arm)
let hit_n = v(xdut.hit_n)
let late = v(xdut.late)
wrdata vddh_ramp_armed.dat ispad state anode vddh stop ready gate arm hit_n late

* vddh at the last stop before it starts to rise, and ready before the fall
if stops_down > 0
  let last_stop_index = vecmax(rises * falling * index[1,$&last])
  let last_stop_vddh_v = v(vddh)[$&last_stop_index]
  print last_stop_vddh_v
else
  echo last_stop_vddh_v = failed
end
meas tran ready_armed_v find v(ready) at=190n
.endc
.end
