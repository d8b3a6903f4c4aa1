Layout notes
============

kq_rsense, kq_bias, kq_switch and kq_comp are drawn by the Magic Tcl scripts in
``layout/``, built by ``make layouts`` and checked by ``signoff run`` on their own
configurations of kind analog (DRC with the kit's KLayout decks, LVS, extraction). The
traps below were met while drawing them, each with its fix.

Resistors without EXTBlock
--------------------------

Magic writes rppd without the EXTBlock layer, and the kit's extraction then finds no
resistor at all. ``layout/add_extblock.py`` copies every PolyRes shape of the GDS onto
EXTBlock after Magic has written it.

Dummies that LVS keeps
----------------------

LVS drops a device only when its drain, gate and source are on one net. A dummy with only
its gate tied to its source stayed in the netlist and broke the match, so every dummy
ties all of its terminals together (to vddh in kq_bias, to the shorted diffusion in
kq_comp, both ends to the ring in kq_rsense). The two dummy fingers beside the comparator's
mirror node still add about 0.04 ns to its delay.

Generator vias on small devices
-------------------------------

On 0.3 um hv NMOS and 0.4 um hv PMOS fingers the generator's gate via sits 0.17 to 0.19 um
from the source and drain pads, which breaks M1.b and M2.b, and a source or drain pad left
with only its via is under the metal area rules. Those devices are generated with
``viagate 0`` (and ``viasrc 0 viadrn 0`` where metal1 carries the net), and the script
draws its own via1 and pads.

Thick-oxide marker gaps
-----------------------

Tap rings 0.3 um wide leave the thick-oxide marker 0.84 um wide where no device marker
joins it (TGO.f, 0.86 um), and two rings more than 0.54 um apart leave a gap under 0.86 um
(TGO.e). Rings are drawn 0.34 um wide, and tap diffusion is painted between neighbouring
rings so that the marker stays one piece.

pSD spacing at the guard ring
-----------------------------

On the side without a gate contact the generator's guard ring sits 0.25 um from the gate
end, which breaks pSD.i1 and pSD.j1 (0.4 um). kq_switch sets ``set_y_to_guard 0.45``;
much larger values open a hole in the thick-oxide marker.

Multi-finger contacts
---------------------

A multi-finger device from the generator does not join its own source and drain
contacts, so each contact is wired in the script. A missed one split pload_mid in
kq_bias until LVS reported it.

Long wires on the one-shot
--------------------------

With the assist one-shot placed in the main device rows of kq_switch, its verticals put
about 7 fF on delay1 and delay2, which stretched the assist pulse at ss_hot from 0.73 ns
to 1.34 ns. The delay PMOS now sit just above their NMOS, which brings those nodes to
2.7 fF and the pulse back to 0.84 ns.

Coupling onto gain_out
----------------------

Metal3 control tracks running beside the gain_out track in kq_comp slowed the comparator.
Swapping two tracks removed about 0.5 fF from that node.

Thin tap rail under a thick-oxide row
-------------------------------------

A hv substrate-tie rail drawn 0.30 um tall gave a thick-oxide marker 0.84 um tall. Magic
widened it to 0.86 um in the parent cell alone, and ``gds write`` reported that parent and
child disagree on THKOX although DRC passed. Rails below hv rows are drawn at least
0.32 um tall, which with the 0.27 um marker overlap on each side gives 0.86 um.

Release delay stretched by its own track
----------------------------------------

The release delay added to kq_comp lies in the only free strip, above the upper rail, and
release_hold runs about 12 um from there down to the clamp (3.2 fF extracted). On the
extracted block the clamp lets go 0.42 ns after assist_on_h falls at tt and 0.60 ns at
ss_hot, against 0.34 ns and 0.47 ns on the schematic (the comparator bench with added
measures). The extra 0.13 ns at ss_hot adds to the reset time there.

Slow wake-up from long tracks in kq_bias
----------------------------------------

The first drawing of kq_bias ran the settle-detection nets along channel tracks across
the whole cell. Extracted, settled carried 14.1 fF, sink_cascode 14.0 fF, sink_gate
11.5 fF and compare 8.4 fF, awake_h rose 3.42 ns after en_h at ss_hot against 1.65 ns on
the schematic, and the channel's reset time there was 6.32 ns against its limit of 6 ns.
The detection devices now sit in short columns beside their partners (settled 4.9 fF,
sink_cascode 5.7 fF, sink_gate 7.3 fF, compare 3.4 fF, en_b 13.8 fF), awake_h rises
2.36 ns after en_h, and the reset time at ss_hot is 5.79 ns (channel bench on the
extracted core). Ready then waits for the comparator's release, not for awake_h, so
shorter wires there gain nothing more.

Contacts of small devices
-------------------------

On 0.3 um and 0.4 um devices the source and drain contacts sit 0.21 um from the gate pad,
so a 0.3 um square via1 pad breaks M1.b, and a via on the gate pad alone is under the
M1.d area. kq_bias uses a slimmer via pad (0.29 um by 0.21 um of metal1) there and runs
the gate pad's metal1 back over the poly to reach the area.

Metal2 ending on a via2
-----------------------

A metal2 line that stopped at the centre of a via2 broke the V2.c1 end cap. Such lines
run past the cut to the pad's edge.

Area
----

The drawn core is about 4260 um2 against the 3000 um2 that the plan set as a target: kq_switch
takes 2539 um2, kq_bias 1275 um2, kq_comp 313 um2 and kq_rsense 136 um2 (areas from
``signoff run`` on each configuration). The switch stage is large because its three
switches are folded into fingers of 10 um at most, each row in its own tap ring. The
target is no limit of the specification, and it is not met.
