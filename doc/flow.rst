Controller flow
===============

The controller ``rtl/kq_ctrl.sv`` is taken through the kit's stock OpenROAD flow by
``make flow``, which runs ``flow/run_flow.sh``. The script calls OpenROAD-flow-scripts
from ``$FLOW_HOME`` on the platform ihp-sg13g2 with ``flow/config.mk`` and
``flow/kq_ctrl.sdc``, from synthesis to the final routed database, and works in
``build/flow``. It then reads the routing count and times the routed database at each
corner, and prints five figures for the sign-off bench ``flow``. The run takes about 40 s.
The routed layout is a view of its own for these rows only. The channel's benches keep
simulating the Yosys netlist of ``scripts/synth_ctrl.tcl``.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Synthesis
     - the flow's Yosys script with the slang front end, ABC aimed at 400 ps
   * - Timing corners
     - the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, ``CORNERS = slow fast``
   * - Die and core
     - 140 by 140 um die with a 100 by 100 um core, which the platform's power ring needs
   * - Ports
     - on the left edge between 60 and 80 um, without port buffers
   * - Routing grid
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
   * - Fill cells
     - sg13g2_fill_1, _2, _4 and _8, no decap cells
   * - Seed and threads
     - ``OR_SEED = 7``, ``NUM_CORES = 2``

Port buffers are left out because they would add two cells to every budgeted path, and
the netlist simulated in the channel has none. The flow's ``make lvs`` is not used.

Constraints
-----------

The controller has no clock. A virtual clock of 2 ns with zero input and output delays
constrains every path from a port to a port, and ``set_max_delay`` gives each event of the
channel its own budget, from one edge of its input to one edge of its outputs. Hold is
checked against a minimum delay of zero, so the hold slack is the shortest path delay.

.. list-table::
   :header-rows: 1

   * - Event
     - From
     - To
     - Budget
     - Basis
   * - detect
     - hit_n falling
     - stop_set_n falling
     - 0.4 ns
     - architecture, Budgets: controller hit_n to stop, worst
   * - arming
     - gate rising
     - arm, assist, en, start_watch rising
     - 0.4 ns
     - architecture, Budgets: gate to arm, assist and en, worst
   * - re-arm
     - done_hold falling
     - arm, assist, start_watch rising
     - 0.4 ns
     - the same arming state, entered at the end of a hold-off
   * - ready
     - awake or hit_n rising
     - ready rising
     - 0.4 ns
     - the controller's step, as in the two lines above
   * - quench
     - stop rising
     - arm falling
     - 0.4 ns
     - the controller's step
   * - hold-off
     - stop rising
     - start_hold rising
     - 0.4 ns
     - the controller's step
   * - abort
     - late rising or hit_n falling
     - arm, assist, start_watch falling, start_hold rising
     - 0.8 ns
     - the margin that the first-arming abort estimate leaves against 7 ns
   * - any other
     - every input
     - every output
     - 2 ns
     - period of the virtual clock

The quench table of the architecture has no controller line. Its stop-to-arm line (1.6 ns
worst) less the shifter line of the reset table (1.4 ns) would leave 0.2 ns, and the
quench path misses both that and the 0.4 ns used here at the slow corner. The abort paths
run through five cells or more, and no controller figure is given for them.

.. list-table::
   :header-rows: 1

   * - Ports
     - Load or driver
     - Neighbour
   * - arm, assist, en
     - 25 fF
     - kq_ls_up input
   * - stop_set_n
     - 6 fF
     - kq_stop set_n
   * - start_hold, start_watch
     - 5 fF
     - kq_holdoff start
   * - ready
     - 4 fF
     - the benches' sg13g2_inv_1
   * - gate, rst
     - sg13g2_buf_2
     - the benches' gate driver
   * - hit_n, awake, late
     - sg13g2_inv_2
     - kq_ls_down output stage
   * - done_hold, done_watch
     - sg13g2_inv_1
     - kq_holdoff output stage
   * - stop
     - sg13g2_inv_4
     - kq_stop output stage

The loads of kq_ls_up, kq_stop and sg13g2_inv_1 are their input charge over a 1.2 V
step in ngspice at tt, from a single run that is not kept in the repository. The load of
kq_holdoff is estimated from its gate widths. The routed wires to the ports stand in for
the wiring between the blocks.

Two paths are declared false. recovery rises only while ready is low, and falls only
while done_hold or rst holds arm low, so it never moves ready or stop_set_n. The fall of
rst or done_hold never sets recovery, because start_watch, which its set term needs, was
low while they were high.

Latch loops
-----------

ready and recovery hold themselves through combinational feedback, and recovery also
clears assist (start_watch is its copy), which sets it. OpenSTA breaks every
combinational loop at a point of its own choosing, whatever ``set_disable_timing`` says,
and in a first run this cut the path from awake to ready. The SDC therefore finds each
feedback input by its structure, a load of the latch (or of assist) whose cell reaches the
latch through unnamed nets only, and disables it for the flow. Before timing,
``flow/timing.tcl`` moves each of these inputs onto an unconnected copy of its cell, which
opens the loops at those inputs and keeps their load on the net. Only the feedback itself
is lost, and the entry of assist into the set term of recovery, which is steady by the
time late, hit_n or done_watch can set recovery.

Figures
-------

``flow/route.tcl`` counts the DRC markers that the detailed router left in
``6_final.odb``, which must equal the flow's own detailed-route count, and adds the nets
that fail the flow's antenna check after detailed routing. ``flow/timing.tcl`` runs once
for each corner with that corner's Liberty alone, on ``6_final.odb`` with the parasitics
of the flow's OpenRCX extraction of the routed layout (``6_final.spef``), and a derate of
0.95 early and 1.05 late. It prints ``NAME = failed`` and exits non-zero when a loop is
left, an endpoint or port is unconstrained, a budget has no timed path, or a slack is not
finite. Its report ``build/flow/reports/ihp-sg13g2/kq_ctrl/base/timing_slow.rpt`` (and
``timing_fast.rpt``) lists the slack of every budget.

The figures below come from ``signoff sim signoff/kotan_quench.toml flow --corner tt`` of
2026-12-24, on the routed layout of the flow.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
   * - route_violations
     - 0
     - 0
   * - setup_slack_slow_ns
     - at least 0
     - -0.402
   * - hold_slack_slow_ns
     - at least 0
     - 0.159
   * - setup_slack_fast_ns
     - at least 0
     - 0.071
   * - hold_slack_fast_ns
     - at least 0
     - 0.066

The worst path of each event, from the timing reports of the same run:

.. list-table::
   :header-rows: 1

   * - Event
     - Worst path
     - Budget
     - Slow
     - Fast
   * - detect
     - hit_n to stop_set_n
     - 0.4 ns
     - 0.218 ns
     - 0.092 ns
   * - arming
     - gate to en
     - 0.4 ns
     - 0.673 ns
     - 0.279 ns
   * - re-arm
     - done_hold to assist
     - 0.4 ns
     - 0.802 ns
     - 0.329 ns
   * - ready
     - hit_n to ready
     - 0.4 ns
     - 0.427 ns
     - 0.186 ns
   * - quench
     - stop to arm
     - 0.4 ns
     - 0.499 ns
     - 0.216 ns
   * - hold-off
     - stop to start_hold
     - 0.4 ns
     - 0.296 ns
     - 0.127 ns
   * - abort
     - late to arm
     - 0.8 ns
     - 0.981 ns
     - 0.413 ns

Routing, hold at both corners and setup at the fast corner are met. Setup at the slow
corner is not, and no budget was eased to hide it. At 1.08 V and 125 C the cells on
these paths take 0.14 to 0.39 ns each, apart from the input inverter. The synthesised
netlist derives assist and en from arm (a nor2b of ready and arm, an or3 of done_hold, arm
and start_hold), so gate and done_hold reach them through three cells, and the nor2b_2
that drives assist and start_watch takes 0.39 ns alone. The flow also puts a buf_1 and a
buf_8 between the nor3 that computes arm and the arm port, which adds 0.33 ns to every
path into arm. The abort paths run through seven cells.
