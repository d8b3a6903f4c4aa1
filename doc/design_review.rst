Design review
=============

The plan of the channel was reviewed twice before circuit work, by reading and hand
calculation. Each finding below names the case that fails, how bad it is, what was changed,
and the bench or test that now covers it. A test marked as pending is listed in
``signoff/pending`` until its part exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - One timer served both hold-off and the arming watchdog. After the first avalanche its
       output was still high in arming, so the channel went straight to recovery and missed
       the second avalanche.
     - breaks function
     - Two kq_holdoff instances. The states that run one timer hold the other in reset, and
       re-arming waits for done_hold to fall.
     - ``channel`` (second avalanche, 70 ns after the first); ``arming`` (avalanche while the
       anode still falls, then one after recovery); logic bench with three avalanches
       (pending)
   * - 2
     - The reset budget stopped when the anode fell, leaving out the time until Stop is
       enabled. At ss_cold ready came at 6.2 to 6.6 ns.
     - breaks reset_time
     - Reset assist NMOS on the anode, hv NMOS pull-downs on both edges of kq_ls_down, and
       reset measured at the later of the anode below 0.1 V and ready.
     - ``channel`` prints reset_time_ns at every corner; ``tests/test_figures.py`` checks the
       measure with each event last
   * - 3
     - The sense path peaks at ss_hot (rppd 331 Ohm, arm NMOS 92 Ohm), not ss_cold.
     - likely breaks reset_time
     - Arm NMOS sized at ss_hot for under 60 Ohm.
     - ``sense`` prints path_ohm and arm_ohm at every corner (schematic, ``signoff run``: arm NMOS 48.5 Ohm, path 376 Ohm at ss_hot)
   * - 4
     - Stop had no reset, so from an unknown start Stop and en stayed unknown.
     - breaks logic_reset
     - rst clears the controller and both timers, and every channel bench starts with a
       reset pulse.
     - the reset pulse in every channel deck; Icarus reset test (pending)
   * - 5
     - The comparator clamp let go before the tail was awake, so the stage-2 load could
       report "below" with the anode near vddh and set ready.
     - likely breaks no_false_stop_gate_open
     - awake_h from a tail replica in kq_bias; the stage-2 output is clamped to "above"
       until awake_h.
     - ``gate_open`` prints false_stops and false_ready at every corner
   * - 6
     - With vddh at 0 V and the cathode bias on, the SPAD stays above breakdown and a dark
       count latches.
     - risk, no row
     - Supply sequencing stated in the datasheet: cathode bias only while vddh is in range,
       and the gate low while it is not.
     - ``make vddh-ramp``, recorded in ``doc/supply.rst``: with vddh ramped to 0 V and back,
       a dark count latches below about 1.3 V, holds 1.70 mA (tt) at vddh = 0 V and ends
       once vddh is back at 1.31 V
   * - 7
     - The anode time constant was taken as C times the sense path. During an avalanche the
       neutral zone is in parallel, so tau is 2.65 pF times 167 Ohm.
     - likely breaks model_agreement
     - The SPAD current is (Vex minus Va) over 320 Ohm in the bench model and in the
       real-number model.
     - bench SPAD model check (0.30 V at 0.25 ns); model known-answer test (pending)
   * - 8
     - Without TMAX ngspice steps at the print step, so a 10 us deck would take hours.
     - breaks the CI time
     - TMAX in every deck, the weak bench on the analog path only, no fault on a 10 us bench,
       CPU time logged by each deck.
     - ``rusage cputime`` in every deck; figures in ``doc/cpu_time.rst``
   * - 9
     - Controller leakage at ff_hot was budgeted about ten times low.
     - risk
     - Budget taken from the cell count; bench cells on their own supply; few storage
       loops in the controller.
     - ``sleep`` prints vdd_ua and vddh_ua apart at ff_hot
   * - 10
     - A 3 uA stage-2 load fits the power budget but takes 6 ns to swing its node.
     - risk
     - Stage 2 at about 20 uA, drawn only while the anode is above vth with the tail on.
     - ``comp`` prints the delays of an anode ramp up and down

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The reset assist stayed on until ready. An avalanche during arming then lifted the
       anode only to about 0.2 V, the comparator reported "below", ready was set, and the
       Stop came 3.4 to 5.4 ns after the onset.
     - breaks detect_delay
     - The assist gate is a local vddh one-shot inside kq_switch (0.51 ns at tt, 0.73 ns at
       ss_hot), and its copy assist_on_h keeps the comparator clamped, so "below" can only
       be reported with the assist off.
     - ``channel`` fires its first avalanche exactly as ready rises; ``arming`` fires one
       as the falling anode passes 1.0 V and prints late_stops, the Stops later than 3 ns
       after its onset (schematic, ``signoff run``: none at any corner, worst Stop 2.55 ns
       after the onset at ss_hot)
   * - 2
     - Hold-off was entered on a falling edge of hit_n while ready. A hit_n pulse shorter
       than the controller delay set ready after hit_n had fallen again, and the channel
       sat in ready with the avalanche running.
     - breaks function
     - Hold-off is entered on the level ready and not hit_n.
     - ``ctrl_pulse`` drives the synthesised cells with hit_n pulses of 60 to 400 ps and
       prints locked_ns (schematic, ``signoff run``: at most 0.60 ns, at ss_cold)

Third review
------------

The first cut was run on its schematics at cases that its benches did not provoke (edge
timing, other loads, crossing corners, short gates), and the changed controller plan was
reviewed by hand calculation. The plan's findings 11 to 18 are kept here with what the
design now does about each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - An avalanche whose onset falls while the anode is still coming down is held near
       0.7 V by the arm NMOS, gives no Stop and runs until the 30 ns watchdog. Seen at tt,
       ss_hot and ff_hot for an onset as the re-arming anode passes 1.0 V after hold-off.
     - breaks quench time
     - kq_comp has a release timer: a copy of the stage-2 load ramps its own node from
       the comparator's release (assist_h and awake_h high, the assist ended) and raises
       late_h 0.65 ns or more after the comparator's own "below" report would come. A
       third kq_ls_down carries it to the controller, which aborts the arming without
       Stop when late is high and hit_n is still low. The clamp and the timer let go
       about 0.3 ns after the assist ends, so an avalanche held down by the assist has
       lifted the anode above vth before the comparator looks. The watchdog stays as the
       last resort.
     - ``arming`` sweeps the onset over the window at the first arming and at a re-arm,
       rows ``no_late_stop_while_arming`` and ``arming_quench`` at every corner. In the
       CI run of 2026-12-24 on the extracted core: no late Stop in 23 to 30 onsets a
       corner, worst quench 6.22 ns at ss_hot (4.40 ns at tt)
   * - 12
     - Ready rises during an arming avalanche and its Stop is timed by the clamp's release,
       2.55 ns after the onset at ss_hot.
     - risk to detect delay
     - Covered by 11. The clamp now lets go about 0.3 ns after the assist ends, so an
       avalanche whose onset falls while the assist still holds the anode low is seen as
       "above" from the release and is aborted without Stop. Without that delay such an
       onset gave a Stop 3.04 ns after it in the arming bench at ss_hot.
     - ``arming`` counts every Stop later than 3 ns after its onset, with onsets every
       0.25 ns from the vth crossing to ready
   * - 13
     - Stop runts as the gate falls: an avalanche 1.12 to 1.19 ns before the gate falls
       at tt gave Stop pulses of 0.17 to 0.58 V for up to 645 ps.
     - breaks the time counter's input
     - The Stop latch left synthesis for the lv leaf kq_stop: a NAND latch set by the
       controller's stop_set_n, cleared by rst and done_hold, and a metastability filter
       (a PMOS from the latch gated by the latch's complement, with a weak pull-down)
       ahead of the port driver, so a hanging loop leaves the port low.
     - ``gate_edge``, row ``no_stop_runts`` at every corner; the planted fault
       ``stop_filter_buffer`` puts a plain inverter in place of the filter. In the CI run
       at e331eb7 on the extracted core: no runt in 34 runs a corner, the latch
       hanging for up to 2.94 ns (ss_cold), and the planted fault caught at all four
       corners (10, 2, 9 and 13 runts at tt, ss_cold, ss_hot and ff_hot)
   * - 14
     - A fixed onset scan can't find a runt once the loop resolves every pulse width,
       because the window for a visible hang shrinks to femtoseconds and below.
     - a bench that can't fail
     - ``gate_edge`` bisects the onset from 2.5 ns before the gate's fall to the boundary
       between Stop and no Stop until the step is under 1 as (34 runs), and judges every run.
       At 1 fs the planted fault escaped at three corners on the extracted core. The
       onset is passed as whole picoseconds and attoseconds before the fall, since
       ``$&`` passes only six digits.
     - ``gate_edge`` prints hang_ns, the longest time the latch sat between 10 % and
       90 % of vdd
   * - 15
     - An abort timed from a short assist would fire on every normal re-arm at ss_hot.
     - breaks function
     - The assist already holds until a normal anode is below 0.1 V, 0.27 ns (ff_hot) to
       0.5 ns (ss_hot) before it ends on the schematic, and the release timer starts at
       the release and tracks the stage-2 load. On the extracted comparator it comes
       0.43 to 0.77 ns after the comparator's own "below" report (CI run of
       2026-12-24).
     - ``channel`` (second avalanche, function) at every corner; row
       ``release_timer_margin`` on the comparator bench (at least 0.3 ns)
   * - 16
     - Two block benches loaded their block with ideal elements: the bias bench put the
       tail into a 1.5 V source, and the hold-off bench ran from an ideal 2 uA sink.
     - risk, the model takes its parameters from these benches
     - The bias bench loads the tail with kq_comp, whose anode is pulled down by kq_switch
       and kq_rsense through the three kq_ls_up shifters. The comparator bench takes its
       tail and stage-2 bias from kq_bias, and the hold-off bench runs from kq_bias's sink
       with kq_comp on the tail. Loaded, awake_h rises up to 0.05 ns before the tail has
       settled within 5 % at tt, ss_cold and ff_hot, so the row awake_after_tail was
       wrong. The comparator is released only when awake_h is high and its clamp has let
       go after the assist, so the row is now ``release_after_tail``. On the extracted
       core the release comes 0.39 to 1.09 ns after the tail has settled, once the cancel
       capacitors in kq_bias were sized for the drawn wiring.
     - ``bias`` prints awake_after_settle, release_after_settle and release_margin_ns;
       ``holdoff`` gives 32.0 ns for the first hold-off and 30.5 ns for the second at tt
       (CI run of 2026-12-24, kq_bias and kq_comp extracted)
   * - 17
     - The reset measure took the re-arm after hold-off when the anode was not below 0.1 V
       before the first onset.
     - risk, a wrong figure
     - ``reset_time`` searches only up to the first onset and prints a failure otherwise.
     - ``tests/cases/reset_late_anode.dat`` in ``tests/test_figures.py``, and
       ``tests/cases/reset_ready_fires_onset.dat`` for a ready that crosses in the
       onset's own time step
   * - 18
     - The CI estimate was out of date once the sweeps were added.
     - risk
     - Re-estimated from measured runs.
     - ``doc/cpu_time.rst``

The detect delay at tt was 1.557 ns on the first cut's schematics with estimated wire
loads inside the blocks. On the repaired schematics without those loads it is 1.50 ns
(channel bench, ``--schematic``), and with kq_switch, kq_rsense, kq_comp and kq_bias
extracted it is 1.67 ns (CI run of 2026-12-24). The repairs were not run on the
schematics with the old wire loads, so their own share is not separated from the removal
of those loads.
