Model bench
===========

The model bench compares the real-number model of the channel with the channel on
transistors at one corner. It is the command bench ``model`` of
``signoff/kotan_quench.toml``, run by ``benches/model.py``, and the row model_agreement
holds its figure ``detect_delay_error_ns``.

Operation
---------

At each corner the bench runs the block decks below through the corner's header and
netlist, so kq_switch, kq_rsense, kq_comp and kq_bias are simulated from their extracted
layouts and the other blocks from their schematics. Each deck is the committed one with
its cell includes replaced, and runs in its own folder with a ``.spiceinit`` that loads the
kit's OSDI models on one thread. The stdcells that a deck uses and the netlist lacks are
copied from the kit. The figures go to ``model_params.txt`` in the run folder, one
``name value`` pair a line.

The channel bench then runs on transistors, and ``benches/figures.py`` takes its two detect
delays. The model is compiled with Icarus and run on the parameter file. Nothing is kept
between runs.

A deck that stops with an error, a block figure that is missing or printed as failed,
and a model that stops all end the bench with ``detect_delay_error_ns = failed`` and a
non-zero exit. A detection that the model or the transistors miss in a run that
completes prints ``detect_delay_error_ns = failed`` and leaves the other figures, so that
the model's hold-off is still judged when a slow timer costs the second detection. A
measure that a block deck reports as failed stops the bench only where the model needs
its figure.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - vex_v, r_neutral_ohm, c_spad_pf, c_bump_pf, i_latch_ua, vth_v
     - the bench SPAD model and stimulus, typed in
   * - vddh_v, vdd_v
     - the corner
   * - c_node_pf
     - ``benches/anode_ac.sp``: minus Im(I)/(2 pi f) at 100 MHz of a source holding the
       anode at 0.25 V, with the armed kq_switch, kq_rsense and kq_comp, their neighbours,
       and the channel's anode and sense wire loads, without the diode and bump
   * - r_sense_ohm
     - sense.path_ohm
   * - comp_rise_ns, comp_rise_weak_ns
     - comp.rise_delay_ns and comp.rise_delay_weak_ns, anode ramps from 0 V to 0.7 V and
       to 0.45 V in 0.5 ns
   * - comp_fixed_ns, comp_charge_vns
     - fitted to the two ramps (see below)
   * - comp_fall_ns, comp_release_ns, late_ns
     - comp.fall_delay_ns, comp.release_ns, comp.late_ns
   * - ls_up_rise_ns, ls_up_fall_ns
     - shifters.up_rise_ns, shifters.up_fall_ns
   * - hit_fall_ns, hit_rise_ns
     - shifters.down_fall_ns, shifters.down_rise_ns
   * - awake_ns
     - bias.awake_ns
   * - holdoff_ns, timer_reset_ns
     - holdoff.holdoff_ns, holdoff.reset_ns
   * - assist_ns, pulldown_ns, pullup_ns, switch_peak_v
     - switch.assist_ns, switch.pulldown_ns, switch.pullup_ns, switch.anode_peak_v
   * - c_switch_bench_pf
     - 2.6 pF, the diode, bump and comparator input capacitors of the switch bench
   * - ctrl_stop_ns, ctrl_arm_ns, ctrl_disarm_ns, ctrl_ready_ns
     - ctrl_pulse, on its sixth gate, whose 400 ps hit_n pulse lets ready settle before
       hit_n falls

The comparator law raises hit_h comp_fixed_ns after the integral of the overdrive (anode
minus vth, from the vth crossing) reaches comp_charge_vns. On a ramp from 0 V to a peak
Vp in T the integral grows as (Vp / T) t^2 / 2 and then by Vp minus vth per ns on the top.
The difference between the two delays sets the charge, which is found by bisection
because the weak ramp's time to a given charge grows faster than the strong one's. The
strong ramp's delay then sets the fixed part. A weak delay no longer than the strong one,
or a negative fixed part, fails the bench.

The output of kq_ls_down follows its in pin, which hit_hb drives in the channel, so hit_n
falls as hit_h rises and hit_fall_ns is the shifter bench's falling delay. That bench
drives in one inverter ahead of inb, whereas the comparator drives hit_h (inb) first, so
hit_fall_ns is 30 ps (tt) to 47 ps (ss_hot) longer than the time from hit_h to hit_n in
the channel run.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - detect_delay_error_ns
     - the larger of the two differences between model and transistors, avalanche by
       avalanche
   * - model_detect_delay_ns, channel_detect_delay_ns
     - the worse of the two detect delays, model and transistors
   * - holdoff_ns, reset_time_ns, quench_time_ns, function
     - the model's
   * - channel_crossing_ns, channel_comparator_ns, channel_shifter_ns, channel_controller_ns
     - on transistors, for each avalanche: onset to the anode crossing 0.25 V, then to
       hit_h rising, hit_n falling and stop rising

Results
-------

Each corner was run with ``signoff sim signoff/kotan_quench.toml model --corner CORNER``
on 2026-12-24. Detect delays are in ns, first and second avalanche.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Error
   * - tt
     - 1.669, 1.610
     - 1.605, 1.620
     - 0.064
   * - ss_cold
     - 1.889, 1.864
     - 1.905, 1.916
     - 0.051
   * - ss_hot
     - 2.118, 2.075
     - 2.148, 2.155
     - 0.080
   * - ff_hot
     - 1.621, 1.529
     - 1.521, none
     - failed

At ff_hot the model aborts its re-arm after the first hold-off, so the second avalanche
gives no Stop and the bench fails. In the model the comparator reports "below" comp_fall_ns
(1.144 ns) after the anode crosses vth, even while the assist clamps it, and the anode
crosses about 10 ps before the clamp ends. The release timer raises late late_ns (1.128 ns)
after the clamp ends, so late reaches the controller first and the arming is aborted. On
transistors the comparator reports "below" comp_release_ns (0.697 ns) after the clamp ends.
The model runs through with comp_fall_ns set to 1.0 ns.

In the model hit_n falls hit_rise_ns after hit_h rises, and rises hit_fall_ns after it
falls, which is the reverse of the shifter bench's edges. Run with the two delays
exchanged, the model gives errors of 0.074 (tt), 0.132 (ss_cold) and 0.153 ns (ss_hot).

Times on transistors, first avalanche, against the model's own delays (ns):

.. list-table::
   :header-rows: 1

   * - Corner
     - Onset to vth
     - To hit_h
     - To hit_n (hit_fall_ns)
     - To stop (ctrl_stop_ns)
   * - tt
     - 0.202
     - 0.914
     - 0.196 (0.226)
     - 0.357 (0.328)
   * - ss_cold
     - 0.197
     - 0.875
     - 0.235 (0.284)
     - 0.581 (0.572)
   * - ss_hot
     - 0.196
     - 1.042
     - 0.301 (0.348)
     - 0.579 (0.565)
   * - ff_hot
     - 0.206
     - 0.974
     - 0.186 (0.200)
     - 0.255 (0.236)
