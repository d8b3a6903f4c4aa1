Supply sequencing
=================

The SPAD's cathode is biased 1.34 V (the excess bias) above breakdown. The channel
keeps the diode below breakdown only by holding the anode above the excess bias, through
the quench PMOS at vddh while the gate is low. Once vddh is below about 1.3 V, the anode
can't be held there, and a dark count latches an avalanche whose current grows as vddh
falls, to about 1.7 mA with vddh at 0 V, and which flows until vddh comes back above
1.31 V. With the gate open, the channel stops detecting counts reliably once vddh is
below about 1.8 V.

The supplies are therefore sequenced as follows:

- The cathode bias is applied only after vddh is within its range, and removed before
  vddh leaves it, at power-down and at any drop of vddh.
- The gate is held low while vddh is outside its range.

The channel needs no reset after such an avalanche. Once vddh is back, the anode is at
vddh, the diode carries only its leakage, and Stop and ready are low.

Runs
----

``make vddh-ramp`` runs ``benches/vddh_ramp.sp`` (gate low) and
``benches/vddh_ramp_armed.sp`` (gate open from 20 ns to 2.7 us) through
``supply/vddh_ramp.toml`` at tt and ss_hot, outside CI. Both decks use the channel's
bench fixture (``benches/stimulus.inc``), so vdd and the cathode bias (vbr + 1.34 V)
are on from the start, and rst is pulsed for the first 2 ns. vddh starts at its corner
value, falls to 0 V between 200 ns and 2.2 us, stays at 0 V until 3.2 us and rises back
to its corner value by 5.2 us. The run ends at 6 us. Dark counts (onsets of the bench
SPAD) fire every 25 ns from 200 ns to 3.2 us, so the vddh at which an avalanche starts is
known to within about 40 mV. No counts fire while vddh rises, because a count that ends
just as the diode reaches its latching current stalls the bench model.

The diode current is the current of the cathode source. An avalanche is taken as latched
when the bench diode's own latch is set throughout 2.3 to 2.7 us, where vddh is at 0 V,
and its start and end are the edges of that latch around this window. The sleep state is
read from 5.7 to 6 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - Gate low, tt
     - Gate low, ss_hot
     - Gate open, tt
     - Gate open, ss_hot
   * - Stops while vddh falls
     - 0
     - 0
     - 19
     - 15
   * - vddh at the last Stop
     -
     -
     - 1.81 V
     - 1.83 V
   * - Avalanche latched
     - yes
     - yes
     - yes
     - yes
   * - vddh at its start
     - 1.28 V
     - 1.31 V
     - 1.28 V
     - 1.31 V
   * - Anode at its start
     - 1.28 V
     - 1.31 V
     - 1.28 V
     - 1.31 V
   * - Diode current, vddh at 0 V
     - 1.70 mA
     - 1.68 mA
     - 1.70 mA
     - 1.68 mA
   * - Anode, vddh at 0 V
     - 0.80 V
     - 0.80 V
     - 0.80 V
     - 0.80 V
   * - Peak diode current
     - 1.72 mA
     - 1.69 mA
     - 1.72 mA
     - 1.69 mA
   * - vddh at which it stops
     - 1.31 V
     - 1.31 V
     - 1.31 V
     - 1.31 V
   * - Time it flows
     - 2.57 us
     - 2.75 us
     - 2.57 us
     - 2.75 us
   * - Charge through the diode
     - 3.10 nC
     - 3.13 nC
     - 3.10 nC
     - 3.13 nC
   * - Stops after vddh starts to rise
     - 0
     - 0
     - 0
     - 0
   * - Anode after the ramp
     - 3.30 V
     - 3.00 V
     - 3.30 V
     - 3.00 V
   * - Diode current after the ramp
     - 21 pA
     - 21 pA
     - 21 pA
     - 21 pA
   * - Stop and ready after the ramp
     - below 1 uV
     - below 1 uV
     - below 1 uV
     - below 1 uV

Results
-------

Run of ``make vddh-ramp`` on 2026-12-24 at commit fe77f35 with the gate-open deck's
steps limited to 0.5 ns, 966 s of CPU time (user and system, measured with
``/usr/bin/time``) for the four runs. kq_switch, kq_rsense, kq_comp and kq_bias are
simulated from their extracted layouts, the shifters, timers, kq_stop and the controller
from their schematic and stdcell netlists.

With the gate low, the anode follows vddh down. Once it is below the excess bias less the
16 mV that the bench diode's 50 uA latching current needs across its 320 Ohm, a dark
count latches (the first at vddh = 1.28 V at tt and 1.31 V at ss_hot). The current then
grows as vddh falls further and settles at 1.7 mA with the anode at 0.80 V while vddh is
at 0 V. Which junctions of the unpowered channel carry it was not traced. On the way up
the quench PMOS lifts the anode with vddh, and the avalanche ends by itself at vddh =
1.31 V at both corners. The rise is the same as a power-up with the cathode bias already
on.

With the gate open, every dark count was detected and quenched while vddh was in its
range. Below it, the channel still re-armed and reached ready after each hold-off down to
vddh = 1.83 V at tt and 1.87 V at ss_hot, and the counts that met a ready channel gave
Stop, the last at 1.81 V (tt) and 1.83 V (ss_hot). An arming that met a count was
aborted without Stop (at 1.96 V at ss_hot), and further down every arming that met a count
was (at 1.74 and 1.61 V at tt, at 1.74 V at ss_hot). At ss_hot
the count at vddh = 1.54 V was not reported by the comparator. It flowed through the arm
NMOS with the anode near 0.77 V until the watch timer ended the arming 157 ns later, and
the next count latched at 1.31 V through the quench PMOS. At tt the avalanche latched at
1.28 V with the anode at vddh, as in the gate-low case. The gate closed at 2.7 us while
vddh was at 0 V, and after the ramp the channel was in the same clean sleep as with the
gate low.

An earlier run of the gate-open deck, before the release timer of kq_comp gained its run
delay (``doc/notes/kq_comp.rst``), aborted most re-arms without a count from vddh =
2.58 V on at tt and 2.94 V on at ss_hot, and gave 12 and 3 Stops while vddh fell. The
release timer's race at a re-arm is the likely cause, since those aborts came with no
count and the fix removed them, but the controller and kq_bias changed between the two
runs as well. At commit fe77f35 the gate-open deck with steps of 1 ns stopped at 0.88 us at
tt with a timestep too small, so its steps are now limited to 0.5 ns.
