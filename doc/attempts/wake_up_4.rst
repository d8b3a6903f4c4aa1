Wake-up, attempt 4: boost and Msettled_p at 1.2 um
==================================================

After the controller was restructured, the channel bench at ss_hot gave a reset time of
5.00 ns with the drawn sizes, and awake_h still rose 2.38 ns after en_h. The trade of the
first three attempts was therefore run again.

The widths were first patched into the extracted netlist of kq_bias, and the bias bench
was run at ss_hot with ngspice on the sign-off's deck. The channel bench was run in the
same way on the two smallest pairs that reached 1.9 ns. The first row is the drawn
layout in the sign-off's own runs.

.. list-table::
   :header-rows: 1

   * - Boost devices
     - Msettled_p
     - awake_h after en_h
     - Reset time
   * - 0.4 um (drawn)
     - 0.8 um (drawn)
     - 2.38 ns
     - 5.00 ns
   * - 0.8 um
     - 1.2 um
     - 2.02 ns
     -
   * - 0.8 um
     - 1.6 um
     - 1.96 ns
     -
   * - 1.2 um
     - 0.8 um
     - 1.95 ns
     -
   * - 1.0 um
     - 1.2 um
     - 1.92 ns
     -
   * - 1.0 um
     - 1.6 um
     - 1.86 ns
     - 4.96 ns
   * - 1.2 um
     - 1.2 um
     - 1.84 ns
     - 4.98 ns
   * - 1.2 um
     - 1.6 um
     - 1.78 ns
     -

Both pairs add the same width. The pair with Msettled_p at 1.2 um was chosen because it
moves Mcompare_reset less in the layout. Mboost_switch, Mboost_pass and Msettled_p are
now 1.2 um wide in ``cells/kq_bias.sch`` and in ``layout/kq_bias.tcl``. In the layout
Mboost_pass grows downward, so that its gate pad stays clear of Mcompare_latch, and
Mcompare_reset sits 0.2 um higher to keep its poly apart from Msettled_p.
``signoff run signoff/kq_bias.toml`` passes DRC, LVS and its tail_current row, and the
rules script finds no LU.b or wide-metal violation.

The figures below were taken with the extracted layout of kq_bias, using
``signoff sim signoff/kotan_quench.toml BENCH --corner CORNER`` on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - awake_h after en_h (bias)
     - 1.17 ns
     - 1.51 ns
     - 1.85 ns
     - 1.02 ns
   * - release_after_settle (bias)
     - 1
     - 1
     - 1
     - 1
   * - Release after the tail settled (bias)
     - 0.41 ns
     - 0.73 ns
     - 1.04 ns
     - 0.41 ns
   * - Reset time (channel)
     -
     -
     - 4.97 ns
     - 2.65 ns
   * - Detect delay, worse avalanche (channel)
     -
     -
     - 2.11 ns
     - 1.60 ns
   * - Quench time, worse avalanche (channel)
     -
     -
     - 4.95 ns
     - 3.23 ns

The arming bench at ss_hot gave no late Stop and a worst quench time of 6.11 ns over
its 28 onsets, but its long run, in which the first arming is aborted and a normal
avalanche should follow at the re-arm's ready, printed no detect delay. late_h rose
again about 1 ns after arm_h at the re-arm, the second arming was aborted as well, and
ready never rose before the run ended. That pulse came from a race in kq_comp's release
timer, which ran at a re-arm from the rise of assist_h until the assist clamped
release_b. The restructured controller latched the pulse, where the older one had not.
The race is fixed in kq_comp (section "Release timer started by a re-arm" of
``doc/notes/kq_comp.rst``). After that fix, with the extracted layouts at ss_hot, the
arming bench gives no late Stop in 28 runs, a worst quench time of 6.18 ns, and a detect
delay of 2.05 ns for the avalanche after the aborted arming (row
``detect_after_arming_avalanche``, at most 3 ns).

The change was kept. The restructured controller left the reset time at ss_hot about
1 ns below its 6 ns limit, and the faster trip no longer lengthens it.
