Channel design notes
====================

Figures in these notes come from the schematic netlists, in runs of the channel, arming,
switch and shifters benches by ``signoff sim signoff/kotan_quench.toml BENCH --corner
CORNER`` and of the whole ``signoff run signoff/kotan_quench.toml``, on 2026-12-23.

Stop load wired to the flop's output
------------------------------------

The first channel deck connected Stop to the first pin of sg13g2_dfrbp_1, which is Q, so
Stop drove against the flop's output and its edge was lost. The kit's stdcell netlists
list outputs first (``Q Q_N CLK D RESET_B VDD VSS``), and every bench instance was
checked against that order.

Short hit_n pulse left the controller in ready
----------------------------------------------

With hold-off entered on the falling edge of hit_n, a hit_n pulse shorter than the loop
delay of the ready flag set ready after hit_n had fallen again, and no further edge
came. The controller now enters hold-off on the level ``ready & ~hit_n``, so the same
pulse ends in Stop. The ``ctrl_pulse`` bench runs hit_n pulses of 60 to 400 ps on the
synthesised cells and prints the longest lock-up.

Reset assist hid an avalanche during arming
-------------------------------------------

An assist that stayed on until ready held an avalanche's anode near 0.2 V, so the
comparator reported "below", ready was set and the Stop came late. The assist is now a
local vddh one-shot of about 1 ns inside kq_switch, and its copy ``assist_on_h`` keeps
the comparator clamped to "above" until the assist is off.

Unpowered shifter measured too early
------------------------------------

The shifter bench read the kq_ls_up output 17 ns after vdd collapsed and found 3.3 V.
The weak pull-up of the latch needs about 20 ns at tt to flip it, which is long enough
for a supply that is being removed, so the measure was moved to 53 ns after the
collapse and now reads 0 V at tt, ss_cold and ff_hot.

No operating point with the SPAD model
--------------------------------------

The first channel run stopped with "timestep too small" before the transient began, and
the same deck without the bench SPAD converged. From a grounded anode the SPAD's latch
and the controller's loops gave Newton no consistent start. The benches now hold the
anode at vddh during the operating point (``.ic``), which is where the quench PMOS holds
it after reset, and the transient starts from that state.

Operating point at the slow corners
-----------------------------------

With the anode held, gate_open, empty_gate and arming still failed their operating point
at ss_cold, and the channel at ss_hot. Small edits anywhere in the circuit moved the
failure to another deck and corner, so the remedy was tried on all five decks that had
failed at once. Shunts of 1 TOhm on every node (``rshunt``) together with gmin stepping
from the first iteration (``noopiter``) solve all of them. The shunts add at most a few
pA a node, far below the leakage that the sleep row measures.

Arming bench never fired its avalanche
--------------------------------------

The first arming deck triggered the SPAD 0.5 ns after the gate rose, when the anode was
still at vddh and the diode below breakdown, so the trigger did nothing at any corner and
the bench passed without testing its case. A trigger source tied to the anode voltage
left the operating point without a solution, so the deck now runs a first pass to find
the moment the falling anode passes 1.0 V and fires the avalanche there in a second
pass.

Late Stop from an avalanche during arming
-----------------------------------------

With the avalanche really fired, the comparator was released while the end of the assist
pulse still held the anode near 0.12 V, reported "below", set ready, and the true "above"
then raised Stop 3.05 ns after the onset at ss_hot. The assist one-shot was about 1.3 ns
at ss_hot although the anode was below 0.1 V after 0.35 ns of it. The delay stages of the
one-shot were shortened from 1 um to 0.6 um, which cut the pulse to 0.51 ns at tt and
0.73 ns at ss_hot (switch bench). The same Stop now comes 2.55 ns after the onset at
ss_hot, the reset time there fell from 5.62 ns to 5.15 ns, and at ss_cold the avalanche
gives no Stop and the watchdog recovers the channel.

Tail current source collapsed in hold-off
-----------------------------------------

While the anode sits at vddh the preamp's anode-side PMOS is off, so the tail current
has no path and the tail node rises to vddh. In the first kq_bias the mirror then left
saturation, its gate-drain charge lifted the mirror gate by about 0.1 V for some 20 ns,
and the hold-off currents derived from it fell, so the first hold-off lasted 49 ns. The
kq_bias that replaced it holds its mirror and cascode gates with cap_cmim to vddh, and the
channel's first hold-off is now 36 ns at tt.
