Crossing corners
================

The sign-off corners hold process, supply and temperature together. ``make crossings``
runs each block's shortest bench once at the crossings that the specification's ranges
also allow, outside CI, with ``signoff run crossings/crossings.toml``. kq_switch,
kq_rsense, kq_comp and kq_bias are simulated from their extracted layouts, the other
blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - vddh
     - Temperature
     - res and cap
   * - ff_cold_high
     - ff
     - 1.32 V
     - 3.6 V
     - -20 C
     - bcs
   * - ff_hot_low
     - ff
     - 1.08 V
     - 3.0 V
     - 85 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - 3.0 V
     - -20 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 3.6 V
     - 85 C
     - wcs

Results
-------

Run of ``make crossings JOBS=2`` in the work tree on 2026-12-24, at commit fe77f35, with
the restructured controller, the widened boost devices of kq_bias and the run delay of
kq_comp's release timer (``SIGNOFF PASS crossings``, 13 of 13 rows met, 10 minutes 46
seconds of wall time on two jobs while another run shared the machine). The rows are the
blocks' own rows of the channel's configuration.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_cold_high
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - ``no_lock_on_short_hit``
     - at most 1 ns
     - 0.24 ns
     - 0.37 ns
     - 0.64 ns
     - 0.25 ns
   * - ``arm_resistance``
     - at most 60 Ohm
     - 27.0 Ohm
     - 42.2 Ohm
     - 33.4 Ohm
     - 37.7 Ohm
   * - ``break_before_make``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``shifter_unpowered``
     - at most 0.1 V
     - 5.2e-9 V
     - 8.5e-8 V
     - 7.8e-12 V
     - 1.0e-7 V
   * - ``timer_reset``
     - at most 2 ns
     - 0.080 ns
     - 0.117 ns
     - 0.180 ns
     - 0.087 ns
   * - ``comparator_delay``
     - at most 1.2 ns
     - 0.72 ns
     - 0.86 ns
     - 0.85 ns
     - 0.85 ns
   * - ``comparator_clamp``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``wake_up``
     - at most 2 ns
     - 0.80 ns
     - 1.30 ns
     - 1.51 ns
     - 1.02 ns
   * - ``release_after_tail``
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ``release_timer_margin``
     - at least 0.3 ns
     - 0.32 ns
     - 0.53 ns
     - 0.60 ns
     - 0.41 ns
   * - ``sense_resistance``
     - 255 to 345 Ohm
     - 267 Ohm
     - 271 Ohm
     - 267 Ohm
     - 328 Ohm
   * - ``no_false_stop_gate_open``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``no_false_ready``
     - 0
     - 0
     - 0
     - 0
     - 0

Failures met
------------

The first run of the day, on the schematics alone, met every row. The second, with the
four blocks extracted and the first drawing of kq_bias's final wiring, missed
``release_after_tail`` at all four crossings: the tail current was still more than 5 %
above its final value when the comparator was released (0.20 to 1.13 ns too early in
the bias bench rerun at the crossings with the release read from kq_comp's clamp). The
cancel capacitors of kq_bias were then sized for the drawn wiring, as described in
``doc/notes/channel.rst``, and the next run met the row with 0.26 to 0.83 ns of margin.
The release timer at ff_cold_high has the least margin of the crossings. It was 0.34 ns
against 0.3 ns in that run and is 0.32 ns in the run above, after the run delay was added
to the release timer.
