Channel design notes
====================

Figures in these notes come from the schematic netlists, in runs of the channel, arming,
switch and shifters benches by ``signoff sim signoff/kotan_quench.toml BENCH --corner
CORNER`` and of the whole ``signoff run signoff/kotan_quench.toml``, on 2026-12-23 and
2026-12-24.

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

Stop timed by the comparator's release at a re-arm
--------------------------------------------------

With the release timer in place, an avalanche whose onset fell while the assist still
held the re-arming anode low gave Stop 3.04 ns after its onset at ss_hot, once kq_comp had
lost its estimated wire loads. The comparator was released at the moment the assist let
go, when the avalanche had not yet lifted the anode, so it first reported "below", ready
was set, and the Stop followed the true "above". The clamp now lets go about 0.3 ns (one
anode time constant) after the assist ends, through a long-channel pull-down in kq_comp,
so such an avalanche is seen as "above" from the release and is aborted by the release
timer. The release timer runs from the same delayed release.

Control vectors lost at each transient
--------------------------------------

The sweep decks first kept their onset lists and bisection bounds as vectors made with
``let`` after the first ``tran``. Every ``tran`` opens a plot of its own, and the vectors
of the previous plot are not visible from it, so the second pass failed to evaluate.
The control vectors now live in the ``const`` plot, which every plot can read, and are
updated as ``const.NAME``.

Three-argument max in a B source
--------------------------------

``max(a, b, c)`` in a B source stopped ngspice with "bad node type 10". The arming deck
nests two-argument calls.

Reset measure blind to ready in the onset's own step
----------------------------------------------------

The channel bench fires its first avalanche from ready, so the trigger steps from 0 to 1
in the time step in which ready crosses vdd/2. Interpolated, ready's crossing at ss_cold
fell 0.4 ps after the trigger's, and ``reset_time``, bounded by the first onset, found no
ready and printed a failure. The bound is now the end of the time step that holds the
onset, with the case ``tests/cases/reset_ready_fires_onset.dat``.

Gate-edge bisection stalled at 100 fs
-------------------------------------

The gate-edge deck first passed the onset time itself to ``alterparam`` through ``$&``,
which prints six digits, so near 24 ns the onset moved in steps of 100 fs and the last
eight runs of the bisection repeated two onsets. The latch then hung for at most 0.36 ns
at tt, and the planted fault ``stop_filter_buffer`` (a plain inverter in place of the
filter) gave no runt at any of the four corners. The deck now passes the lead before the
gate's fall as whole picoseconds and attoseconds, the bisection reaches 1 fs, the latch
hangs for up to 0.59 ns at tt and 1.76 ns at ss_cold (schematic), and the planted fault
gives a runt at tt while the filter gives none.

Stop-filter fault escaping on the extracted core
------------------------------------------------

With kq_comp, kq_bias, kq_switch and kq_rsense extracted, the bisection to 1 fs no longer
caught the planted fault ``stop_filter_buffer`` at tt, ss_cold or ss_hot: in the CI run at
commit 80109af on 2026-12-24 it gave three runts at ff_hot and none elsewhere. Near the
boundary the loop sits at its balance point (latch and latch_b both near 0.6 V at
tt) only for a moment, and at 1 fs from the boundary the plain inverter's output rose to
0.03 V, too little to count. Each factor e closer to the boundary holds the loop there one
time constant longer, so the deck now bisects until the step is under 1 as, 34 runs
instead of 24. The decks of that CI run at tt, rerun on 2026-12-24 with the finer
bisection (extracted core): with the filter 0 runts in 34 runs and the latch hanging for
up to 0.88 ns, the port never above 4 mV; with the planted fault 10 runts of 0.26 to
0.82 V. The clean-clone CI run at commit e331eb7 then gave, with the filter, 0 runts at
every corner and hangs of up to 2.94 ns (ss_cold), and with the planted fault 10, 2, 9
and 13 runts at tt, ss_cold, ss_hot and ff_hot.

Tail settling against the comparator's release
----------------------------------------------

On the extracted kq_bias the tail current overshot by about 10 % as the tail switched on
and came back within 5 % only 2.2 to 2.6 ns after en_h, while the comparator was already
released 1.4 to 2.3 ns after en_h (bias bench at the four corners and the four crossings).
The drawn tail_mid and tail_drain wiring couples about 2 fF into the mirror and cascode
gates beside the devices' own overlap, which the cancel capacitors had been sized to
return on the schematic. Mcancel_mirror and Mcancel_cascode are now twice as wide (4 um
and 8 um). With that change patched into the extracted netlist, the tail settled within
5 % 1.2 to 2.2 ns after en_h, 0.21 to 0.60 ns before the release at every corner and
crossing. The bias bench also took the release from the assist's end, although the
clamp now lets go about 0.3 ns later; it now reads the release from kq_comp's own
release_b.

Wake-up against reset time at ss_hot
------------------------------------

awake_h rose 2.38 ns after en_h at ss_hot on the extracted kq_bias, against the 2 ns of
the row ``wake_up``. Ready at ss_hot waited for the stage-2 load bias (pload), which the
boost and lift of the sink gates drive until the replica has tripped the current
comparator, and an earlier trip left pload to settle more slowly. Three attempts, each
patched into the extracted netlist and run in the bias and channel benches at ss_hot,
gave the trade:

.. list-table::
   :header-rows: 1

   * - Attempt
     - awake_h after en_h
     - Reset time
   * - boost devices twice as wide
     - 2.12 ns
     - 5.88 ns
   * - boost twice as wide, Msettled_p twice as wide
     - 1.95 ns
     - 5.92 ns
   * - boost three times as wide, Msettled_p twice as wide
     - 1.76 ns
     - 6.00 ns
   * - boost three times as wide, Msettled_p 1.5 times as wide (kept)
     - 1.85 ns
     - 4.97 ns

The first three were not kept, because the reset time is a limit of the specification.
After the controller was restructured, the reset time at ss_hot fell to 5.00 ns, and the
fourth attempt was drawn in the schematic and the layout, with Mboost_switch, Mboost_pass
and Msettled_p 1.2 um wide. Its row comes from the extracted kq_bias in the bias and
channel benches at ss_hot, with the new controller (``doc/attempts/wake_up_4.rst``).

Power bench lost at the re-arm
------------------------------

With kq_comp, kq_bias and kq_switch extracted, the power bench stopped at 5.032 us, about
32 ns after its avalanche, with "timestep too small" at node vth, as the re-arm after
hold-off came inside a step of up to 1 ns. The bench now limits the step to 0.5 ns, which
takes its CPU time at tt from about 48 s to 167 s and gives 2.48 uW.
