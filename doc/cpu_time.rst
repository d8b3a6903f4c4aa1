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
     - 20 to 30 runs to the re-arm after hold-off
     - about 12 min (13.6 min at ss_hot)
   * - gate_edge
     - 34 runs of 53 ns, bisected to 1 as
     - about 15 min
   * - empty_gate
     - 10.1 us, TMAX 1 ns
     - 33 s
   * - power
     - 10.5 us, TMAX 0.5 ns
     - 167 s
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
   * - model
     - eight block decks, the channel and the model
     - 208 s

The model bench was timed with the shell's ``time`` on 2026-12-24, with kq_switch,
kq_rsense, kq_comp and kq_bias extracted. Of its 208 s, 203 s are ngspice and Icarus. It
took 186 s at ss_hot, where the channel deck ran for about 80 s of wall time.

The arming and gate_edge sweeps were not timed with ``/usr/bin/time``. Their times are the
spans from the deck to the figures of one corner in the CI run at commit e331eb7 (arming
717 to 815 s, gate_edge 852 to 936 s over the four corners), each a single-threaded ngspice
run on the extracted core, and the power bench was timed with ``/usr/bin/time ngspice``
on its deck from the CI run at commit fe77f35. The other figures
above come from the schematic netlists on 2026-12-23.

The model bench was also read from its own line in the CI run at commit fe77f35, which
gives the CPU time of ngspice and Icarus: 226, 226, 209 and 223 s at tt, ss_cold, ss_hot
and ff_hot.

The whole ``.ci/run`` on a clean clone with an empty HOME at commit e331eb7 on
2026-12-24 builds the netlists and the four drawn blocks, runs the rules script and the
unit tests, and runs ``signoff run -j 8`` on the channel and on the four block
configurations. It took 14743 s of user and 107 s of system CPU time (4 hours 8 minutes)
and 56 minutes 40 seconds of wall time on eight cores, measured with ``/usr/bin/time
-v``, with no other job of the project running. The channel's rows took 1401 s of wall
time, in which the gate_edge sweeps, now 34 runs a corner, are the longest single runs.
The planted faults took another 1888 s: the Stop filter fault reruns gate_edge at the
four corners, the hold-off fault reruns the model bench at the four corners, and the
abort fault reruns the logic bench. That is above the 30 minutes that CI aims at. The
earlier run at commit fe77f35, with 24 gate_edge runs a corner and other jobs on the
machine, took 12532 s of CPU time and 45 minutes 27 seconds of wall time. The channel's
10 us benches stay short because the controller and the timers are idle for most of the
gate, so ngspice takes steps of TMAX there.
