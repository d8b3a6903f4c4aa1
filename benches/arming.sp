Kotan-Quench avalanche onsets swept across the arming window, at the first arming and at a re-arm
.include ../cells/kq_channel.spice
.include spad.sp
.param spad_vbr=20 spad_vex=1.34 first=1 onset=1 next=1
.include stimulus.inc

vrst_source rst_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vgate_source gate_source 0 pwl(0 0 10n 0 10.1n {vdd} 300n {vdd} 300.1n 0)

* first avalanche (re-arm runs), swept onset, and one at the re-arm's ready (the long run)
vfirst first_trigger 0 pwl(0 0 {first} 0 {first + 50p} 1 {first + 550p} 1 {first + 600p} 0)
vonset onset_trigger 0 pwl(0 0 {onset} 0 {onset + 50p} 1 {onset + 550p} 1 {onset + 600p} 0)
bready_copy ready_copy 0 v = v(ready)
rready_delay ready_copy ready_late 1k
cready_delay ready_late 0 0.72p
bnext next_trigger 0 v = ((time > {next}) && (time < {next} + 40n) && (v(ready) > {vdd}/2) && (v(ready_late) < {vdd}/2)) ? 1 : 0
btrigger trigger 0 v = max(max(v(first_trigger), v(onset_trigger)), v(next_trigger))

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(trigger) v(stop) v(anode) v(ready) v(vdd) v(vddh)

* control vectors live in the const plot, since every tran opens a plot of its own
setplot const
let first_ready = 0
let case = 0
let index = 0
let at = 0
let end_at = 0

* reference arming without an avalanche (plot tran1), then with one as ready rises and its re-arm (plot tran2)
alterparam first = 1
alterparam onset = 1
alterparam next = 1
reset
tran 10p 25n 0 20p
let half = v(vdd)[0] / 2
let ready_at = -1
meas tran ready_at when v(ready)=$&half rise=1
if ready_at < 0
  echo arming_reference = failed
  quit 1
end
let const.first_ready = ready_at
alterparam first = $&const.first_ready
reset
tran 10p 90n 0 20p

* each case: the anode passing 1.3, 1.0, 0.7 and 0.4 V as it falls, then every 0.25 ns from vth to ready;
* the first arming's onset at 1.0 V also runs on to a normal avalanche at the re-arm's ready
while const.case < 2
  let const.index = 0
  while const.index < 24
    if const.case eq 0
      setplot tran1
    else
      setplot tran2
    end
    let half = v(vdd)[0] / 2
    let level = 1.3 - 0.3 * const.index
    let steps = 0
    if const.index > 3
      let level = 0.25
      let steps = const.index - 4
    end
    let crossing = -1
    let ready_at = -1
    meas tran crossing when v(anode)=$&level fall=LAST
    meas tran ready_at when v(ready)=$&half rise=LAST
    if (crossing < 0) | (ready_at < 0) | (crossing < const.case * (const.first_ready + 20n))
      echo arming_reference = failed
      quit 1
    end
    let const.at = crossing + 0.25n * steps
    if const.at > ready_at + 10p
      break
    end
    alterparam onset = $&const.at
    let const.end_at = const.at + 12n
    alterparam next = 1
    if const.case eq 0
      alterparam first = 1
      if const.index eq 1
        let next_at = const.at + 20n
        alterparam next = $&next_at
        let const.end_at = const.at + 70n
      end
      set file = arming_first_{$&const.index}.dat
    else
      alterparam first = $&const.first_ready
      set file = arming_rearm_{$&const.index}.dat
    end
    reset
    tran 10p $&const.end_at 0 20p
    let trigger = v(trigger)
    let stop = v(stop)
    let anode = v(anode)
    let ready = v(ready)
    let vdd = v(vdd)
    let vddh = v(vddh)
    wrdata $file trigger stop anode ready vdd vddh
    let const.index = const.index + 1
  end
  let const.case = const.case + 1
end
rusage totaltime
.endc
.end
