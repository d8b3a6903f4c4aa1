kq_comp design notes
====================

Figures in these notes come from the schematic netlists, in runs of the comp bench by
``signoff sim signoff/kotan_quench.toml BENCH --corner CORNER`` on 2026-12-23.

Slow detect edge with the first sizing
--------------------------------------

The first sizing (input pair 8u/2u, mirror and gain NMOS 2u/1u) gave a rise delay of 1.3 ns at tt.
When the anode rises, the mirror gate is discharged only by its own falling current, and charge
from the input pair gate first lifts it further, so the mirror keeps sinking current from the
preamp output for several hundred picoseconds. The mirror and gain NMOS were cut to 1u/0.45u and
the pair was made wider and shorter (16u/0.6u, two fingers), which brought the delay to 0.75 ns.

Stage-2 current read during the release
---------------------------------------

The first comp bench averaged the vddh current from 9 ns and reported about 8 uA with the anode
below vth. The window still held the end of the clamp release, where the load PMOS finishes
charging gain_out in triode. The window now starts at 11 ns and reads under 0.3 uA at every
corner.

Release timer started by a re-arm
---------------------------------

The release timer runs while hold_late, the NAND of the assist, awake_h and release_b, is
low. During a hold-off the tail stays on, so awake_h is high, assist_on_h is low and
release_b reads "released". At a re-arm assist_h rose about 0.6 ns (ss_hot) before the
one-shot in kq_switch raised assist_on_h and clamped release_b again, and the timer ran
for that time. late_h then gave a pulse about 1 ns after arm_h, 0.36 ns wide at ss_hot on
the restructured controller netlist, and that controller latched it as an abort. In the
long run of the arming bench at ss_hot the re-arm after an aborted arming was aborted as
well, and ``detect_after_arming_avalanche`` had no value. The older controller netlist saw
a pulse of 0.16 ns and did not latch it, so the race was already there.

The NAND now takes assist_run in place of assist_h. assist_run is a copy of assist_h with
a slow rise and a fast fall: an inverter (MPrun_delay_b, MNrun_delay_b) drives a weak long
PMOS (MPrun_delay, 0.3 um by 2.5 um) against a 1 um NMOS (MNrun_delay). At a re-arm
assist_run must rise after release_b has fallen, and it must be high before release_b
rises again at the release, or the timer would start late. A block-level deck, kept
outside the benches, drove kq_switch and kq_comp through a first arming, a hold-off and a
re-arm with awake_h high. Its figures below are from the extracted layouts of kq_comp and
kq_switch, with times taken at vddh/2 from the rise of assist_h at the re-arm. The lowest
level of hold_late between the re-arm and the release is given as well.

.. list-table::
   :header-rows: 1

   * - Corner
     - release_b falls
     - assist_run rises
     - release_b rises
     - Margin after the fall
     - Margin before the rise
     - Lowest hold_late
   * - tt
     - 0.81 ns
     - 1.08 ns
     - 1.55 ns
     - 0.27 ns
     - 0.47 ns
     - 3.11 V
   * - ss_cold
     - 0.91 ns
     - 1.14 ns
     - 1.73 ns
     - 0.23 ns
     - 0.59 ns
     - 2.81 V
   * - ss_hot
     - 1.10 ns
     - 1.60 ns
     - 2.20 ns
     - 0.50 ns
     - 0.60 ns
     - 2.89 V
   * - ff_hot
     - 0.75 ns
     - 1.08 ns
     - 1.47 ns
     - 0.33 ns
     - 0.39 ns
     - 3.41 V

The length was chosen on the schematic. At 2 um the margin after the fall was 0.05 ns at
ss_cold and hold_late dipped to 2.36 V. At 3 um the margin before the rise was 0.15 ns
at ff_hot, and at 4 um assist_run rose 0.66 to 1.03 ns after release_b, which would
delay the timer. At 2.5 um the schematic gave margins of 0.16 to 0.38 ns after the fall
and 0.32 to 0.47 ns before the rise.

The four devices sit to the right of the release row above the upper rail. The n-well
tap moved between the inverter and the long PMOS, and assist_run reaches the NAND on
metal3 over the rail (2.6 fF extracted). The block's area is now 313.8 um2.

The runs below used ``signoff sim signoff/kotan_quench.toml BENCH --corner CORNER`` on
2026-12-24 with the extracted layouts of the drawn blocks.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - late_margin_ns (comp)
     - 0.50 ns
     - 0.61 ns
     - 0.74 ns
     - 0.40 ns
   * - rise_delay_ns (comp)
     - 0.84 ns
     - 0.86 ns
     - 1.01 ns
     - 0.84 ns

At ss_hot the arming bench gives no late Stop in its 28 runs and a worst quench time of
6.18 ns. In its long run the re-arm after the aborted arming now reaches ready at
60.60 ns, and the next avalanche gives Stop 2.05 ns after its onset, which is the figure
of ``detect_after_arming_avalanche`` (at most 3 ns). The channel bench at ss_hot gives
detect delays of 2.08 and 2.11 ns, quench times of 4.92 and 4.94 ns and a reset time of
4.97 ns, as before the change, and the gate_open bench at ss_hot gives no false Stop and
no false ready.
