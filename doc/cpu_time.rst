CPU time
========

Each bench was timed once at tt with ``/usr/bin/time signoff sim
signoff/kotan_quench.toml BENCH --corner tt`` on 2026-12-23, on the schematic netlists.
The time is user plus system CPU of the whole command, so it holds the netlist
preparation as well as ngspice. Every ngspice run uses one thread. The weak bench runs its
nominal sample and the 20 mismatch samples of its row in parallel.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - CPU time at tt
   * - channel
     - 250 ns
     - 48 s
   * - gate_open
     - 300 ns
     - 54 s
   * - arming
     - 20 ns, then 200 ns
     - 62 s
   * - empty_gate
     - 10.1 us, TMAX 1 ns
     - 33 s
   * - power
     - 10.5 us, TMAX 1 ns
     - 48 s
   * - sleep
     - 3 us
     - 17 s
   * - weak
     - 2 x 45 ns, 21 runs
     - 270 s
   * - ctrl_pulse
     - 125 ns, controller cells only
     - 22 s
   * - comp
     - 225 ns, kq_comp only
     - 4.5 s
   * - bias
     - kq_bias only
     - 7.1 s
   * - holdoff
     - 160 ns, kq_holdoff only
     - 3.2 s
   * - sense, switch, shifters
     - 30 ns, 14 ns, 80 ns
     - 2.2 s, 2.4 s, 4.4 s

The whole ``.ci/run`` on a clean clone with an empty HOME, which builds the netlists,
runs the unit tests and runs ``signoff run -j 8`` over the four corners, took 22 minutes
of CPU and 2 minutes 59 seconds of wall time on eight cores on 2026-12-23. The channel's
10 us benches stay short because the controller and the timers are idle for most of the
gate, so ngspice takes steps of TMAX there.
