Model design notes
==================

Figures in these notes come from the model bench (``signoff sim
signoff/kotan_quench.toml model --corner C``) on 2026-12-24, with the core extracted.

Second detection lost at ff_hot
-------------------------------

In the first model the comparator's output fell ``comp_fall_ns`` after the anode passed
below vth, also while the clamp held it. At the re-arm at ff_hot the anode passed vth
about 10 ps before the clamp let go, so the model reported "below" 1.14 ns later, while
the release timer raised late 1.13 ns after the clamp. late came first, the controller
aborted the re-arm, and the avalanche at 84.5 ns gave no Stop (``function = 0``). On
transistors the comparator reports "below" ``comp_release_ns`` (0.70 ns) after the clamp
ends, because its preamp has followed the anode all along. The clamped comparator's
inner state now follows the anode at once, and only a change after the release takes
the comparator's delays. The model then detected both avalanches at ff_hot, 0.057 ns from
the transistors.

Shifter delays swapped on hit_n
-------------------------------

The first model gave hit_n the rise delay of kq_ls_down on its falling edge and the fall
delay on its rising edge, so every detection took ``hit_rise_ns`` (0.16 ns at tt) in
place of ``hit_fall_ns`` (0.23 ns). The edges are now taken as the shifter bench
defines them, with a test that maps them against the channel's netlist. The error at
ss_hot went from 0.080 ns with the swap to 0.153 ns without it, because the shifter
bench's own hit_fall_ns is 30 to 47 ps longer than the channel's (the bench switches
``in`` one inverter ahead of ``inb``, where the channel switches ``inb`` first).

Dead time of the long record
----------------------------

The first long record took the dead time from each Stop to the next rise of ready, also
across frames, so the last Stop of a gate was paired with the first ready of the next
gate 1 ms later and the mean dead time read 2 to 5 us. The pairing is now cleared when
the gate falls, and the dead time runs from the onset of the detected avalanche, as the
dead-time formula takes it.
