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

The controller is written as small gate modules (``kq_ctrl_nand``, ``kq_ctrl_nor`` and
``kq_ctrl_aoi``) around its two latches. Each shifter input is a NAND of gate and its free
term followed by a NOR with done_hold, so gate reaches arm, assist, en and start_watch
through two cells and done_hold reaches arm, assist and start_watch through one. Both
syntheses map the modules one at a time. Mapped together, synthesis derives assist and en
from arm, a cell further on.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Synthesis
     - the flow's Yosys script with the slang front end, ABC aimed at 400 ps, each gate
       module mapped on its own (``SYNTH_HIERARCHICAL = 1``)
   * - Timing repair
     - after placement in ``flow/repair.tcl`` (``POST_CTS_TCL``, ``SKIP_CTS_REPAIR_TIMING = 1``),
       then the flow's own repair after global routing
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
The SDC sets the sign-off derates of 0.95 early and 1.05 late, so that the flow's repair
works to the same figures as the sign-off timing.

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
worst) less the shifter line of the reset table (1.4 ns) would leave 0.2 ns. The quench
path meets the 0.4 ns used here at the slow corner, but not 0.2 ns. The abort paths run
through four to six cells, and no controller figure is given for them.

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
clears start_watch, which sets it. OpenSTA breaks every combinational loop at a point of
its own choosing, whatever ``set_disable_timing`` says, and in a first run this cut the
path from awake to ready. The SDC therefore finds each feedback input by its structure and
disables it for the flow. Starting at the cell that drives the latch, it walks back through
the internal nets and takes the input nearest the latch whose whole fan-in is the feedback
net (ready, recovery or start_watch). A buffer that the flow puts on the feedback therefore
changes nothing. Before timing, ``flow/timing.tcl`` moves each of these inputs onto an
unconnected copy of its cell, which opens the loops at those inputs and keeps their load on
the net. Only the feedback itself is lost, and the entry of start_watch into the set term
of recovery, which is steady by the time late, hit_n or done_watch can set recovery.

The flow's stock repair after placement saw the loops closed, cut at OpenSTA's own points,
which hid the abort paths and the path from awake to ready. ``flow/repair.tcl`` opens the
loops in the same way for that repair, with each copy placed on its original cell and kept
untouched, and connects the inputs back afterwards. Before the repair it gives every cell
the smallest drive of its family, since synthesis gives each gate module the same strong
cell, and the repair then sizes up what the budgets need. The repair after global routing
is the flow's own and still sees the loops closed.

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
     - 0.009
   * - hold_slack_slow_ns
     - at least 0
     - 0.136
   * - setup_slack_fast_ns
     - at least 0
     - 0.237
   * - hold_slack_fast_ns
     - at least 0
     - 0.058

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
     - 0.189 ns
     - 0.080 ns
   * - arming
     - gate to assist
     - 0.4 ns
     - 0.391 ns
     - 0.163 ns
   * - re-arm
     - done_hold to arm
     - 0.4 ns
     - 0.375 ns
     - 0.152 ns
   * - ready
     - hit_n to ready
     - 0.4 ns
     - 0.319 ns
     - 0.138 ns
   * - quench
     - stop to arm
     - 0.4 ns
     - 0.273 ns
     - 0.118 ns
   * - hold-off
     - stop to start_hold
     - 0.4 ns
     - 0.155 ns
     - 0.067 ns
   * - abort
     - late to start_hold
     - 0.8 ns
     - 0.789 ns
     - 0.330 ns

Every figure is met, with no budget eased. The margin at the slow corner is small. Its
Liberty is at 125 C, while the worst column of the architecture's budgets is for ss_hot
at 85 C. At 1.08 V and 125 C the NOR2 that drives assist into its 25 fF and the routed
wire takes 0.22 ns of the 0.39 ns from gate.

Slow-corner setup
-----------------

Setup at the slow corner stood at -0.402 ns before the changes below. The synthesised
netlist derived assist and en from arm, three cells from gate, and the flow put a buf_1 and
a buf_8 ahead of the arm port. Three changes were made in turn, and each was run with
``signoff sim signoff/kotan_quench.toml flow --corner tt`` on 2026-12-24. Every figure
comes from the routed layout of the flow.

.. list-table::
   :header-rows: 1

   * - Change
     - route_violations
     - setup slow
     - hold slow
     - setup fast
     - hold fast
   * - 1, controller as gate modules
     - 0
     - -0.149 ns
     - 0.141 ns
     - 0.217 ns
     - 0.059 ns
   * - 2, repair on the opened loops
     - 0
     - -0.012 ns
     - 0.149 ns
     - 0.227 ns
     - 0.062 ns
   * - 3, smallest drive before the repair
     - 0
     - 0.009 ns
     - 0.136 ns
     - 0.237 ns
     - 0.058 ns

1. The controller was rewritten as the gate modules described at the top, with the same
   function, and both syntheses keep the modules apart. The loop breaks were changed to
   follow the fan-in of each latch, because the new netlist feeds recovery from start_watch
   and the flow buffers the feedback of recovery. Arming missed by up to 0.022 ns and ready
   by 0.018 ns, while re-arm was met. The abort paths missed by up to 0.149 ns, through a
   buf_1 that timing-driven placement had put on recovery. OpenSTA had cut the loops at the
   recovery inputs of arm_clear and watch_clear and at the ready input of its NOR2, so no
   abort path and no path from awake or hit_n to ready was visible to the flow's repair.
2. The repair after placement was moved into ``flow/repair.tcl`` on the opened loops, and
   the SDC took the sign-off derates. The repair removed the buffer on recovery, put two
   buffers on its slower loads instead (its own inverter and en_clear), and sized up the
   drivers of ready and of the abort term. The worst path was gate to assist.
3. The repair starts every cell from the smallest drive of its family. The gates hanging on
   the critical nets (en_gate on gate, watch_drive on watch_block and done_hold, watch_clear
   on recovery) drop to their smallest cells, and the repair keeps the NAND2 and NOR2 of arm
   and assist at drive 2.

The controller netlist of ``scripts/synth_ctrl.tcl`` changed with the first step, so the
channel's transistor benches were run again on 2026-12-24 with
``signoff sim signoff/kotan_quench.toml channel --corner ss_hot`` (and ``--corner tt``, and
the bench ``ctrl_pulse`` at ss_hot). These figures come from the schematic netlists, not
from the flow.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Before
     - After
   * - detect delay
     - ss_hot
     - 2.12 ns
     - 2.14 ns
   * - reset time
     - ss_hot
     - 5.80 ns
     - 5.00 ns
   * - detect delay
     - tt
     - 1.67 ns
     - 1.69 ns
   * - reset time
     - tt
     - 3.60 ns
     - 3.04 ns
   * - function
     - ss_hot and tt
     - 1
     - 1
   * - locked_ns (ctrl_pulse)
     - ss_hot
     - 0.63 ns
     - 0.63 ns

The detect delay grows by about 0.02 ns, and its stretch goal of 1.5 ns at tt was missed
before as well.
