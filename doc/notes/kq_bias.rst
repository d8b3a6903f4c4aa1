kq_bias design notes
====================

Figures in these notes come from the schematic netlists, in runs of the bias bench by
``signoff sim signoff/kotan_quench.toml BENCH --corner CORNER`` on 2026-12-23.

Tail current kicked at turn-on
------------------------------

The first tail took 7 ns to come within 5 % of its final value. When the tail switch closes, the mirror and cascode leave triode and take gate charge from the mirror gate and the cascode gate, and the 10 uA reference restores those nodes only slowly. Both gates now have a cap_cmim to vddh, and a PMOS gate capacitor on each node is driven by a delayed copy of en_h so that it returns about the same charge. Rref was also raised to 90 um so that the mirror drains sit 0.46 V below vddh and clear of triode, and the tail now settles in under 0.5 ns at every corner.

Sink currents moved with the corner
-----------------------------------

The pload branch and the hold-off sinks first came out 15 % to 20 % apart between ss_cold and ff_hot. The short NMOS sinks ran at drain voltages far from that of their diode, and the narrow PMOS replica mirrored its 0.4 um finger differently at each corner. Every PMOS mirror now uses the same 0.4 um finger, the pload sink has an NMOS cascode whose gate sits one gate-source voltage above the sink gate (Mlevel), and the hold-off sinks use a 0.6 um length that gives the least spread into the 0.4 V to 0.75 V of their pins.

Sink gate too slow at wake-up
-----------------------------

The 4 uA replica alone needed about 10 ns to charge the NMOS sink gate from ground, which held back the current comparator and awake_h. A boost from vddh now charges the sink gate through an NMOS follower whose gate is the comparator node, so that the boost fades as the comparator trips, and a second boost lifts the cascode gate until awake. Note that the sink gate still overshoots, so pload comes within 5 % of its final current 5 ns to 6 ns after en_h, about 4 ns after awake_h.
