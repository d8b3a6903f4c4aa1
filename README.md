# Kotan-Quench

Kotan-Quench is the gated active quenching channel of one pixel of an infrared
time-of-flight readout on IHP SG13G2. It arms an externally biased InGaAs SPAD when the
range gate opens, flags an avalanche to the pixel's time counter on `stop`, quenches the
diode, holds it off for about 30 ns, re-arms within the same gate, and sleeps between
gates.

The anode is held at vddh while the gate is low, so the diode sits below breakdown. When
the gate rises, the arm NMOS and a short reset assist pull the anode to ground through
the rppd sense resistor. A PMOS-input comparator, whose tail is powered only while the
gate is open, compares the anode with an external 0.25 V threshold. Its report sets
`ready` once the anode is below threshold, and the next rise of the anode raises `stop`.
The asynchronous controller then opens the arm NMOS, the quench PMOS lifts the anode
back to vddh, and a current-starved hold-off timer decides when the channel re-arms.

```
            vddh                                 ibias   vth
             |                                     |      |
        +----------+   arm_h, assist_h        +--------+  |
 anode -+ kq_switch|<----------------------+  | kq_bias|  |
   |    +----+-----+   assist_on_h -----+  |  +--------+  |
   |         | sense_low                |  |  tail, pload, awake_h
   |    +----+-----+                    v  |      v       v
   +----+ kq_rsense|              +---------------------------+  hit_h, late_h
   |    +----------+              |          kq_comp          |---------+
   +----------------------------->| inp                   inn |         |
                                  +---------------------------+         v
                                                                   kq_ls_down x3
                 kq_ls_up x3  <------- arm, assist, en -------+        | hit_n, awake, late
                                                              |        v
   gate, rst ---------------------------------------------> kq_ctrl (sg13g2_stdcell) ---> ready
                                                              |   ^    | stop_set_n
                                         start_hold, start_watch   |    v
                                                              v   |  kq_stop ---> stop
                                                        kq_holdoff x2 (ihold1, ihold2)
                                                          done_hold, done_watch
```

## Results

The figures below come from `.ci/run` on a clean clone with an empty HOME at commit
e331eb7 on 2026-12-24, whose `signoff run -j 8 signoff/kotan_quench.toml` ended
SIGNOFF PASS. Its row figures equal those of the earlier run at fe77f35, which had the
same circuits; only the gate_edge bench changed, to bisect its onset to 1 as. In that
run kq_switch, kq_rsense, kq_comp and kq_bias are simulated from their extracted layouts
(Magic, with wiring capacitance). The shifters, timers, kq_stop and the synthesised
controller are schematic or stdcell netlists, and the routes between
blocks are estimated wire loads, since the channel itself is not drawn. The corners are
tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V, -20 C), ss_hot (1.08 V, 3.0 V, 85 C)
and ff_hot (1.32 V, 3.6 V, 85 C). Where a bench fires two avalanches, the worse one is
given.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Detect delay | at most 3 ns (stretch 1.5 ns at tt) | 1.65 ns | 1.89 ns | 2.11 ns | 1.60 ns |
| Quench time | at most 7 ns | 3.53 ns | 4.35 ns | 4.94 ns | 3.23 ns |
| Reset time | at most 6 ns | 3.14 ns | 4.30 ns | 4.97 ns | 2.65 ns |
| Function (arm, two detections, hold-off, re-arm, sleep) | 1 | 1 | 1 | 1 | 1 |
| Weak avalanche detected, 0.45 V anode peak | 1 | 1 | 1 | 1 | 1 |
| Weak avalanche, 20 mismatch samples | 1 each | 20 of 20 | | | |
| False Stops as 10, 20 and 100 ns gates open | 0 | 0 | 0 | 0 | 0 |
| Ready while the anode is above threshold | 0 | 0 | 0 | 0 | 0 |
| False Stops in an empty 10 us gate | 0 | 0 | 0 | 0 | 0 |
| Average power, 1 kHz frames, 10 us gates | at most 15 uW | 2.48 uW | | | |
| Sleep current, both supplies | at most 1 uA | | | | 0.181 uA |
| Wake-up, en_h to awake_h | at most 2 ns | 1.17 ns | 1.51 ns | 1.85 ns | 1.02 ns |
| Model detect delay against the transistors | at most 0.3 ns | 0.067 ns | 0.076 ns | 0.101 ns | 0.054 ns |
| First hold-off of the model | 20 to 45 ns | 32.9 ns | 33.7 ns | 37.2 ns | 28.8 ns |
| Failed checks of the controller bench around the model (Icarus) | 0 | 0 of 783 | | | |
| Controller outputs unknown after reset (Icarus, RTL) | 0 | 0 | | | |
| Controller flow: violations after routing | 0 | 0 | | | |
| Controller flow: setup and hold slack, slow Liberty (1.08 V, 125 C) | at least 0 | 0.009 ns, 0.136 ns | | | |
| Controller flow: setup and hold slack, fast Liberty (1.32 V, -40 C) | at least 0 | 0.237 ns, 0.058 ns | | | |
| Late Stops, avalanche during arming (onset sweep) | 0 | 0 | 0 | 0 | 0 |
| Worst quench time over the arming sweep | at most 7 ns | 4.39 ns | 5.34 ns | 6.18 ns | 3.98 ns |
| Detect delay after an aborted arming | at most 3 ns | 1.58 ns | 1.84 ns | 2.05 ns | 1.49 ns |
| Stop runts, avalanche bisected against the gate's fall | 0 | 0 | 0 | 0 | 0 |
| Longest hang of the Stop latch in that sweep | | 0.88 ns | 2.94 ns | 1.80 ns | 0.50 ns |
| First hold-off in the channel | | 34.5 ns | 35.2 ns | 38.3 ns | 30.2 ns |

The model rows come from the real-number model fed with the block benches at each
corner, the controller rows from Icarus and from the flow's routed layout, and the rest
from transistors. Every row of the specification is met, and `signoff/pending` is empty.
The detect delay at tt misses the 1.5 ns stretch goal by 149 ps on the extracted core,
which gates nothing. The datasheet is `doc/datasheet.rst`. The crossing corners are
recorded in `doc/crossings.rst`, the drawn blocks in `doc/layout.rst`, the controller's
OpenROAD flow in `doc/flow.rst`, and the planted faults below. The channel bench at tt of
the run above is plotted in `doc/channel_tt.png` by `scripts/plot_channel.py`, which
also plots the waveforms of `make sim BENCH=channel CORNER=tt`.

Three changes before the run at fe77f35 closed the rows that the full run before it had
left open. The controller was written as small gate modules, which met the flow's setup
at the slow corner and cut the reset time at ss_hot from 5.80 to 4.97 ns (`doc/flow.rst`). With that margin the boost
devices of kq_bias were widened to 1.2 um, which met the wake-up row
(`doc/attempts/wake_up_4.rst`). The new controller latched a spurious late pulse of
kq_comp's release timer at a re-arm after an aborted arming, so the timer's run term now
waits for the assist to clamp (`doc/notes/kq_comp.rst`).

### Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, with the row
or check that must fail under it. The first three belong to the channel's configuration,
the last to kq_rsense's.

| Fault | Change | Row or check that must fail |
|---|---|---|
| stop_filter_buffer | a plain inverter in place of kq_stop's metastability filter | no_stop_runts |
| abort_polarity | the controller aborts on hit_n high instead of low | logic_bench |
| holdoff_cap_doubled | the hold-off ramp capacitor twice as wide | model_holdoff |
| rsense_dummy_open | one dummy strip of kq_rsense left off the substrate ring | LVS of kq_rsense |

All four were caught in the run above. Without the filter, the gate_edge bench gave 10, 2,
9 and 13 Stop runts at tt, ss_cold, ss_hot and ff_hot. At fe77f35, when it bisected only
to 1 fs, it gave three at ff_hot and none elsewhere (`doc/notes/channel.rst`). The
reversed abort gave 12 failed checks of 783. The doubled capacitor gave a model hold-off
of 57.5, 58.0 and 50.5 ns at
tt, ss_cold and ff_hot against 45 ns. At ss_hot its timer also clears too slowly, so the
channel bench's second avalanche falls inside the hold-off, and the model's hold-off has
no value, which fails the row as well.

## Blocks

| Cell | Contents | Ports |
|---|---|---|
| kq_switch | hv quench PMOS, arm NMOS, reset assist NMOS fired by a local vddh one-shot of about 0.5 ns, break-before-make drivers (drawn) | anode sense_low arm_h assist_h assist_on_h vddh vss |
| kq_rsense | rppd of 300 Ohm, 5 um wide, with dummy strips (drawn) | anode sense_low vss |
| kq_comp | hv PMOS-input 5T preamp, inverter gain stage with a 20 uA PMOS load, restoring inverters, clamp to "above" until awake_h is high and about 0.3 ns after assist_on_h falls, release timer raising late_h (drawn) | inp inn tail pload awake_h assist_on_h assist_h hit_h hit_hb late_h late_hb vddh vss |
| kq_bias | cascode PMOS mirror from ibias, switched 40 uA tail, stage-2 load bias, two 2 uA hold-off sinks, awake_h from a tail replica (drawn) | ibias en_h tail pload ihold1 ihold2 awake_h awake_hb vddh vss |
| kq_holdoff | current-starved ramp on cap_cmim, about 30 ns, reset while start is low | start ihold done vdd vss |
| kq_ls_up | 1.2 V to vddh shifter, output low when its input is low or vdd is gone | in out vdd vddh vss |
| kq_ls_down | vddh to 1.2 V shifter, hv NMOS pull-downs into a cross-coupled vdd pair | in inb out vdd vddh vss |
| kq_stop | Stop latch set by stop_set_n and cleared by rst or done_hold, with a metastability filter ahead of the port driver | set_n rst done_hold stop vdd vss |
| kq_ctrl | `rtl/kq_ctrl.sv` synthesised onto sg13g2_stdcell | rst gate hit_n awake late stop done_hold done_watch arm assist en start_hold start_watch stop_set_n ready vdd vss |

`assist_on_h` reports that the assist NMOS is on, so the comparator can't report "below"
while the assist holds an avalanche down. The controller enters hold-off on the level of
ready with hit_n low, so a hit_n pulse shorter than its own loop delay still ends in Stop.
An avalanche that starts while the anode is still coming down is never reported as
"below". The comparator's release timer then raises `late` about 0.7 ns after the
comparator was released, and the controller aborts the arming without Stop and goes
through hold-off. A Stop whose set races the gate's fall leaves the latch in kq_stop
undecided for a while, and the filter keeps the port low until the latch has resolved.

## Set-up

Two commands, from the repository's root, on the chip machine image (ngspice 45, xschem,
Yosys with `read_slang`, Icarus, Magic, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, KLayout and its Python module in `$PYTHON_EXE`, and the IHP SG13G2 PDK under
`$PDK_ROOT`, default `/opt/pdk`):

```
.ci/run                              # installs the Python packages and runs make test
make sim BENCH=channel CORNER=tt     # builds the netlists and prints the channel's figures at tt
```

`make test` builds every netlist and every drawn block from source (Magic writes the GDS),
runs the rules script, the unit tests, and `signoff run` on each configuration in
`signoff/`. The channel's configuration simulates the extracted netlists of the drawn
blocks. Each drawn block has its own configuration, which checks DRC, LVS and one row on
that block alone.

The project needs `signoff`, the sign-off command installed on the chip machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

## Contents

| Path | Contents |
|---|---|
| `cells/` | one xschem schematic per leaf block, and the hand-written top level `kq_channel.spice` |
| `layout/` | one Magic Tcl script per drawn block, and `add_extblock.py`, which marks the rppd for extraction |
| `rules/` | `check_rules.py`, which measures LU.b and the wide-metal spacing on each drawn block in KLayout |
| `rtl/kq_ctrl.sv` | the asynchronous controller, synthesised onto sg13g2_stdcell by `make ctrl` |
| `flow/` | the OpenROAD flow of the controller (`make flow`): its configuration, constraints and the scripts that read its figures |
| `scripts/` | the Yosys script, the converter of its netlist to SPICE, and the plotting scripts |
| `model/` | the real-number model of the channel (`kq_channel.sv`) and its parameters at tt |
| `benches/` | ngspice decks, the bench SPAD model, `figures.py`, which measures the written waveforms, the model bench `model.py`, `detect_curve.py`, which writes the detect curve's CSV, and the Icarus benches of the controller and the model |
| `tests/` | unit tests of the measuring scripts, the model, the logic benches, the rules script and the flow's figure scripts, their cases in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (the channel and each drawn block), the locked limits and the pending list |
| `crossings/` | the configuration of the crossing-corner runs, outside CI (`make crossings`) |
| `supply/` | the configuration of the vddh ramps down to 0 V and back up with the cathode bias on, outside CI (`make vddh-ramp`) |
| `curves/` | the configuration of the detect delay against anode peak at tt, outside CI (`make detect-curve`) |
| `doc/` | the datasheet, the design review, design notes, the model, the controller's flow, the crossing, supply-sequencing, detect-curve and long-record records, CPU times and the plots |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| anode | inout | 0 to vddh | SPAD anode through its bump |
| gate | input | vdd | range gate, high while detecting |
| rst | input | vdd | asynchronous reset of the controller and both timers |
| stop | output | vdd | rises at a detection, falls at the end of its hold-off |
| ready | output | vdd | armed, anode below threshold and Stop enabled |
| vth | input | analog | detection threshold, 0.25 V through 1 kOhm |
| ibias | input | analog | bench reference, 10 uA sunk from the pin at all times |
| vddh, vdd, vss | supply | | 3.3 V, 1.2 V and ground |

The SPAD's cathode bias may be applied only while vddh is within its range, and must be
removed before vddh, because with vddh below about 1.3 V the diode stays above breakdown
with no quench. A dark count then latches an avalanche whose current grows as vddh falls,
to about 1.7 mA with vddh at 0 V, and which flows until vddh is back above 1.31 V.
The gate must be low while vddh is out of range. Below a vddh of about 1.8 V the channel
no longer detects every count. These figures come from `make vddh-ramp` at commit
fe77f35, with kq_switch, kq_rsense, kq_comp and kq_bias extracted (`doc/supply.rst`).
