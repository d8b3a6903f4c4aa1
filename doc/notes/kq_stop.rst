kq_stop design notes
====================

kq_stop holds the Stop latch outside synthesis. The controller sets it with the
active-low stop_set_n (ready and hit_n low), rst and done_hold clear it, and a
metastability filter drives the port. The filter is a PMOS whose source is the latch node
and whose gate is the latch's complement, with a weak NMOS pull-down, so its output can
rise only once the latch lies a threshold above its complement. While the loop hangs near
mid-rail the output stays low. Figures come from the schematic netlists, in runs of the
channel and gate_edge benches on 2026-12-23 and 2026-12-24.

Slow set edge of a NOR latch
----------------------------

The first kq_stop was a NOR latch whose set node rose through three stacked PMOS (rst,
done_hold and the loop). That node also feeds the filter's source, and at ss_hot it put
0.58 ns between stop_set and Stop, 0.16 ns more than the synthesised loop of the first
cut. The latch is now a NAND pair in which the set edge rises through one 2 um PMOS,
and the clear inputs sit in the three-high NMOS stack of the other side. The detect
delay at tt became 1.52 ns against 1.557 ns for the first cut.

Hang at the boundary
--------------------

At the boundary between Stop and no Stop the loop sits between 10 % and 90 % of vdd for
up to 0.88, 2.94, 1.80 and 0.50 ns at tt, ss_cold, ss_hot and ff_hot, while the port
stays below 6 mV in every run without Stop (gate_edge in the clean-clone CI run at commit
e331eb7, extracted core, onset bisected to 1 as). With a plain inverter in place of the
filter (the planted fault stop_filter_buffer) the same hang reaches the port.
