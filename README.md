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
   +----+ kq_rsense|              +---------------------------+  hit_h, hit_hb
   |    +----------+              |          kq_comp          |---------+
   +----------------------------->| inp                   inn |         |
                                  +---------------------------+         v
                                                                   kq_ls_down x2
                 kq_ls_up x3  <------- arm, assist, en -------+        | hit_n, awake
                                                              |        v
   gate, rst ---------------------------------------------> kq_ctrl (sg13g2_stdcell)
                                                              |   ^  ---> stop, ready
                                         start_hold, start_watch   | done_hold, done_watch
                                                              v   |
                                                        kq_holdoff x2 (ihold1, ihold2)
```

## Results

Every figure below comes from the schematic netlists with estimated wire loads (no block
is drawn yet), in the run `signoff run signoff/kotan_quench.toml` of 2026-12-23 that
ended SIGNOFF OPEN. The corners are tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.0 V,
-20 C), ss_hot (1.08 V, 3.0 V, 85 C) and ff_hot (1.32 V, 3.6 V, 85 C). Where a bench
fires two avalanches, the worse one is given.

| Figure | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Detect delay | at most 3 ns (stretch 1.5 ns at tt) | 1.56 ns | 1.76 ns | 1.97 ns | 1.50 ns |
| Quench time | at most 7 ns | 3.61 ns | 4.51 ns | 5.08 ns | 3.24 ns |
| Reset time | at most 6 ns | 3.13 ns | 4.89 ns | 5.15 ns | 2.47 ns |
| Function (arm, two detections, hold-off, re-arm, sleep) | 1 | 1 | 1 | 1 | 1 |
| Weak avalanche detected, 0.45 V anode peak | 1 | 1 | 1 | 1 | 1 |
| Weak avalanche, 20 mismatch samples | 1 each | 20 of 20 | | | |
| False Stops as 10, 20 and 100 ns gates open | 0 | 0 | 0 | 0 | 0 |
| Ready while the anode is above threshold | 0 | 0 | 0 | 0 | 0 |
| False Stops in an empty 10 us gate | 0 | 0 | 0 | 0 | 0 |
| Average power, 1 kHz frames, 10 us gates | at most 15 uW | 2.47 uW | | | |
| Sleep current, both supplies | at most 1 uA | | | | 0.123 uA |

The detect delay at tt misses the 1.5 ns stretch goal by 57 ps. The rows that are not
built yet are listed in `signoff/pending`. The channel bench at tt is plotted in
`doc/channel_tt.png`, which `scripts/plot_channel.py` writes from the waveforms of
`make sim BENCH=channel CORNER=tt`.

## Blocks

| Cell | Contents | Ports |
|---|---|---|
| kq_switch | hv quench PMOS, arm NMOS, reset assist NMOS fired by a local vddh one-shot of about 0.5 ns, break-before-make drivers | anode sense_low arm_h assist_h assist_on_h vddh vss |
| kq_rsense | rppd of 300 Ohm, 5 um wide | anode sense_low vss |
| kq_comp | hv PMOS-input 5T preamp, inverter gain stage with a 20 uA PMOS load, restoring inverters, clamp to "above" until awake_h is high and assist_on_h is low | inp inn tail pload awake_h assist_on_h hit_h hit_hb vddh vss |
| kq_bias | cascode PMOS mirror from ibias, switched 40 uA tail, stage-2 load bias, two 2 uA hold-off sinks, awake_h from a tail replica | ibias en_h tail pload ihold1 ihold2 awake_h awake_hb vddh vss |
| kq_holdoff | current-starved ramp on cap_cmim, about 30 ns, reset while start is low | start ihold done vdd vss |
| kq_ls_up | 1.2 V to vddh shifter, output low when its input is low or vdd is gone | in out vdd vddh vss |
| kq_ls_down | vddh to 1.2 V shifter, hv NMOS pull-downs into a cross-coupled vdd pair | in inb out vdd vddh vss |
| kq_ctrl | `rtl/kq_ctrl.sv` synthesised onto sg13g2_stdcell | rst gate hit_n awake done_hold done_watch arm assist en start_hold start_watch stop ready vdd vss |

`assist_on_h` reports that the assist NMOS is on, so the comparator can't report "below"
while the assist holds an avalanche down. The controller enters hold-off on the level of
ready with hit_n low, so a hit_n pulse shorter than its own loop delay still ends in Stop.

## Set-up

Two commands, from the repository's root, on the chip machine image (ngspice 45, xschem,
Yosys with `read_slang`, and the IHP SG13G2 PDK under `$PDK_ROOT`, default `/opt/pdk`):

```
make sim BENCH=channel CORNER=tt     # builds the netlists and prints the channel's figures at tt
.ci/run                              # installs the Python packages and runs make test
```

`make test` builds every netlist from source, runs the unit tests of the measurement
script, and runs `signoff run` on each configuration in `signoff/`.

The project needs `signoff`, the sign-off command installed on the chip machine. Its last
line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in
`signoff/pending` the verdict is SIGNOFF OPEN.

## Contents

| Path | Contents |
|---|---|
| `cells/` | one xschem schematic per leaf block, and the hand-written top level `kq_channel.spice` |
| `rtl/kq_ctrl.sv` | the asynchronous controller, synthesised onto sg13g2_stdcell by `make ctrl` |
| `scripts/` | the Yosys script and the converter of its netlist to SPICE |
| `benches/` | ngspice decks, the bench SPAD model and `figures.py`, which measures the written waveforms |
| `tests/` | unit tests of `figures.py`, with their waveform cases in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review, design notes and CPU times |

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
removed before vddh, because with vddh at 0 V the diode stays above breakdown with no
quench.
