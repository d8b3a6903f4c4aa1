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
     - Supply sequencing stated in the datasheet: cathode bias only while vddh is in range.
     - vddh ramp bench outside CI (pending)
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
