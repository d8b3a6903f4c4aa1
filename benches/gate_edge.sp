Kotan-Quench avalanche racing the gate's fall, onset bisected to the boundary between Stop and no Stop
.include ../cells/kq_channel.spice
.include spad.sp
.param spad_vbr=20 spad_vex=1.34 lead_ps=2500 lead_as=0 gate_fall=25n
.include stimulus.inc

vrst_source rst_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vgate_source gate_source 0 pwl(0 0 10n 0 10.1n {vdd} {gate_fall} {vdd} {gate_fall + 100p} 0)
.param onset={gate_fall - lead_ps * 1e-12 - lead_as * 1e-18}
vtrigger trigger 0 pwl(0 0 {onset} 0 {onset + 50p} 1 {onset + 550p} 1 {onset + 600p} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(trigger) v(stop) v(anode) v(gate) v(vdd) v(xdut.xstop.latch) v(xdut.xstop.latch_b)

* control vectors live in the const plot, since every tran opens a plot of its own;
* a Stop ends the run about 21 ns after it reaches 90 %, so each run ends 28 ns after the gate falls
setplot const
let fall_at = 25n
let end_at = fall_at + 28n
let with_stop = fall_at - 2.5n
let without_stop = fall_at
let at = 0
let run = 0
let stopped = 0
let lead_ps = 0
let lead_as = 0

* the bracket first, then bisection until the step is under 1 as (34 runs): a hang grows
* by one loop time constant for each factor e closer to the boundary, and at 1 fs a plain
* inverter in place of the filter still left the port clean at tt;
* $& passes six digits, so the lead before the fall goes in whole ps and attoseconds
while const.run < 40
  if const.run eq 0
    let const.at = const.with_stop
  else
    if const.run eq 1
      let const.at = const.without_stop
    else
      if const.without_stop - const.with_stop < 1e-18
        break
      end
      let const.at = (const.with_stop + const.without_stop) / 2
    end
  end
  let const.lead_ps = floor((const.fall_at - const.at) * 1e12)
  let const.lead_as = ((const.fall_at - const.at) * 1e12 - const.lead_ps) * 1e6
  alterparam lead_ps = $&const.lead_ps
  alterparam lead_as = $&const.lead_as
  reset
  tran 10p $&const.end_at 0 20p
  let half = v(vdd)[0] / 2
  let const.stopped = vecmax(v(stop)) gt half
  if (const.run eq 0) & (const.stopped eq 0)
    echo gate_edge_bracket = failed
    quit 1
  end
  if (const.run eq 1) & (const.stopped eq 1)
    echo gate_edge_bracket = failed
    quit 1
  end
  if const.run > 1
    if const.stopped eq 1
      let const.with_stop = const.at
    else
      let const.without_stop = const.at
    end
  end
  set file = gate_edge_{$&const.run}.dat
  let trigger = v(trigger)
  let stop = v(stop)
  let latch = v(xdut.xstop.latch)
  let latch_b = v(xdut.xstop.latch_b)
  let vdd = v(vdd)
  wrdata $file trigger stop latch latch_b vdd
  let const.run = const.run + 1
end
let boundary_ns = (const.fall_at - const.with_stop) * 1e9
print boundary_ns
rusage totaltime
.endc
.end
