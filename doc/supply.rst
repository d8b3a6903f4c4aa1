Supply sequencing
=================

The SPAD's cathode bias sits above breakdown by the excess bias, and only the quench
PMOS, fed from vddh, holds the anode high enough to keep the diode below breakdown
while the gate is low. With vddh at 0 V the anode can't rise, so a dark count latches and
flows until vddh returns. The cathode bias must therefore be applied only while vddh is
within its range, and removed before vddh.

``make vddh-ramp`` runs ``benches/vddh_ramp.sp`` through ``supply/vddh_ramp.toml``
outside CI: vdd and the cathode bias (vbr + 1.34 V) are on from the start, rst is held
high and the gate low, vddh stays at 0 V for 0.5 us and then ramps to its corner value in
2 us, and one dark count starts at 200 ns. kq_switch, kq_rsense, kq_comp and kq_bias are
simulated from their extracted layouts.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - Diode current held by the dark count, vddh at 0 V
     - 1.39 mA
     - 1.49 mA
   * - Anode while it is held
     - 0.90 V
     - 0.86 V
   * - vddh at which the avalanche stops
     - 1.31 V
     - 1.31 V
   * - Anode after the ramp
     - 3.3 V
     - 3.0 V
   * - Diode current after the ramp
     - 21 pA
     - 21 pA

Run of ``make vddh-ramp`` on 2026-12-24. The dark count latches for as long as vddh is
below about 1.3 V and ends by itself once the quench PMOS can lift the anode past the
excess bias. In the waveform at ss_hot the current holds at 1.49 mA while vddh is at 0
V, falls to 0.3 mA as vddh ramps and the anode follows it up, steps back to 0.8 mA as
vddh passes about 0.75 V (the anode drops from 1.25 V to 1.1 V, a step in the unpowered
switch stage whose cause was not traced), and ends at 1.37 us. A ramp of vddh with the
bias already on therefore costs one avalanche of up to 1.5 mA for the time vddh spends
below 1.3 V. The held current at vddh = 0 V is the excess bias less the held anode over
the diode's 320 Ohm neutral zone ((1.34 V - 0.90 V) / 320 Ohm is 1.38 mA at tt). Which
junctions of the unpowered channel carry it was not traced.
