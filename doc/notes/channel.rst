Channel design notes
====================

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
