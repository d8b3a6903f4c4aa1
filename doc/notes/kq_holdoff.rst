kq_holdoff design notes
=======================

Figures in these notes come from the schematic netlists, in runs of the holdoff bench by
``signoff sim signoff/kotan_quench.toml BENCH --corner CORNER`` on 2026-12-23.

Feedback through the charge switch
----------------------------------

The feedback PMOS first drove the node between the mirror and Mcharge, so the long
charge switch throttled it and the ramp took about 2 ns to reach vdd after the trip.
Mfeedback now drives the ramp directly. It is sized to lose against Mclear, which keeps
the reset a short ratioed contest of about 0.2 ns.

Crossbar current of the trip stage
----------------------------------

A plain inverter on the ramp conducted up to 25 uA, and over 3 uA for about 13 ns, at
ff_hot while the ramp crawled through its threshold. The trip stage is now fed by a
third copy of the reference (Mtrip_source), so its current can never exceed the 2 uA
timing current, and a weak long NMOS sets the trip near 0.7 V. Mtrip_p in series turns
the stage off once the ramp is high, and Mrelease pulls ramp_n up when start falls
because the capped pull-up alone would miss the 2 ns reset.

Idle leakage at ff_hot
----------------------

The first sizing drew 20 nA from vdd at ff_hot with start low. Most of it came from
minimum-length PMOS that are off in idle (the 2 um wide output pull-up and the charge
switch) and from a 1 um long trip NMOS, because a long lv NMOS in this kit leaks more
than a minimum-length one. The two PMOS were lengthened to 0.3 um and 0.5 um and the
start inverter NMOS was narrowed. Idle current is now 8 nA at ff_hot, of which about 5
nA is the 2 um trip NMOS, kept because its weak drive sets the trip point.

Floating node in a stacked trip NMOS
------------------------------------

Two minimum-length NMOS in series were tried for the trip stage. Their shared node was
pushed to about -0.15 V through the gate capacitance at every reset and then drifted
back on leakage for several hundred nanoseconds, so it was undefined in idle. One NMOS
of 2 um length replaced the pair.

Bench measures
--------------

The ``{vdd}`` parameter is not expanded inside ``.control``, so the half-supply level is
taken from ``v(vdd)``. A third ``meas`` for a rising edge that should not exist is
reported by the sign-off tool as a failed measure, so the rising edges of done are
counted from the sampled waveform instead.
