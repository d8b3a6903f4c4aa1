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
