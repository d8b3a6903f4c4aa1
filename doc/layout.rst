Layout
======

kq_switch, kq_rsense, kq_comp and kq_bias are drawn in Magic by the Tcl scripts in
``layout/`` (``make layouts``), which place the kit's devices and wire them at
hand-written coordinates. Each block has its own configuration in ``signoff/``, which
runs the kit's DRC, LVS against the schematic and extraction, and one row on the block
alone. ``rules/check_rules.py`` measures LU.b and the wide-metal spacing on each block.
The channel itself is not drawn, so the routes between the blocks stay estimated wire
loads in ``cells/kq_channel.spice``.

Matching follows the plan. The input pair is a common-centroid quad (inp, inn, inn, inp)
with a dummy at each end, the tail and reference mirrors are interdigitated in one row
with dummies, the arm, assist and quench devices are folded into fingers in their own tap
rings, and the rppd has a dummy strip on each side.

Figures
-------

Areas are from ``signoff run`` on each block's configuration, and the wiring capacitance
from the extracted netlists of the channel bench at tt, both in the CI run of 2026-12-24.
The wiring capacitance is the sum of all extracted coupling capacitors on the net inside
the block, device capacitance excluded.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Row of its own configuration
     - Anode wiring in the block
   * - kq_switch
     - 2538.9 um2
     - break_before_make, 0 at every corner
     - 24.6 fF, of which 10.3 fF to vss
   * - kq_rsense
     - 135.9 um2
     - sense_resistance, 255 to 345 Ohm (270.5 to 327.7 Ohm)
     - 1.5 fF
   * - kq_comp
     - 313.8 um2
     - comparator_delay, at most 1.2 ns (1.00 ns at ss_hot)
     - 2.4 fF on inp
   * - kq_bias
     - 1275.3 um2
     - tail_current, 36 to 44 uA (39.95 to 40.18 uA)
     -

The drawn blocks put 28.5 fF of wiring on the anode, beside the 30 fF estimated for the
route between them. The core is 4264 um2 against the plan's target of 3000 um2, which is
not met (see ``doc/notes/layout.rst``). Every block has zero LU.b and zero wide-metal
violations.

Plots
-----

``make layout-plots`` writes ``doc/layout_kq_switch.png``, ``doc/layout_kq_rsense.png``,
``doc/layout_kq_comp.png`` and ``doc/layout_kq_bias.png`` from the built GDS with
``scripts/plot_layout.py``.
