Real-number model
=================

``model/kq_channel.sv`` is a timed model of the channel and its SPAD for the readout
chip's simulations. It runs in Icarus (``iverilog -g2012``) and needs nothing of the PDK.
The controller inside it is the RTL itself, ``rtl/kq_ctrl.sv``, so the model follows
every state of the controller. Everything analog is an equation or a delay, and every
number comes from a parameter file named on the command line with
``+kq_params=FILE``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - gate
     - input
     - range gate, as on the channel
   * - rst
     - input
     - asynchronous reset, as on the channel
   * - trigger
     - input
     - photon or dark event; a rising edge starts an avalanche if the diode is above
       breakdown while trigger is high
   * - stop
     - output
     - as on the channel
   * - ready
     - output
     - as on the channel

The anode voltage is the real variable ``anode`` inside the instance, and the SPAD's
state is ``avalanche``. The step of the anode's integration is the parameter
``STEP_NS`` (1 ps by default).

Equations
---------

The anode node holds the SPAD junction, the bump and the channel's own capacitance,
``C = c_spad_pf + c_bump_pf + c_node_pf``. While the avalanche runs, the diode drives it
through its neutral zone from the excess bias, and the sense path, the quench PMOS and
the reset assist act as conductances:

.. code-block:: text

   C dV/dt = (vex - V) / Rn  +  (vddh - V) Gq  -  V (Gs + Ga)

Gs is ``1 / r_sense_ohm`` while arm_h is high, Gq is the quench PMOS while arm_h is low,
and Ga is the assist while its one-shot runs. Each term is held for one step and the
node is advanced by its exact exponential, so an armed anode hit by an avalanche settles
at ``vex Rs / (Rn + Rs)`` (0.70 V) with the time constant ``C Rn Rs / (Rn + Rs)``
(0.44 ns). The avalanche holds itself while its current exceeds ``i_latch_ua``. Ga and Gq
are the conductances that give the switch bench's pull-down and pull-up times on that
bench's anode load (``c_switch_bench_pf``).

The comparator trips ``comp_fixed_ns`` after the integral of its overdrive, from the
anode's crossing of vth, reaches ``comp_charge_vns``. The two are fitted to the
comparator bench's delays for a nominal and a weak anode ramp, so a weak avalanche is
reported later than a strong one. It falls ``comp_fall_ns`` after the anode is back
below vth. The clamp holds hit_h high until awake_h is high and the assist has ended,
and lets go ``comp_release_ns`` later. The release timer raises late ``late_ns`` after
that while the controller still arms.

The shifters, the wake-up of the bias, both timers and the controller's own delays are
inertial delays, so a pulse shorter than its delay is lost as in the circuit. The Stop
latch and its filter give a whole Stop or none. A set pulse shorter than 20 ps leaves
no Stop, since the transistor boundary lies within a few femtoseconds and was not
measured.

Parameters
----------

The model bench writes the parameter file at each corner from the block benches that
CI runs at that corner, and its record lists the source of each parameter (Model bench,
Parameters). ``make model-params`` runs it at tt and writes
``model/kq_channel_tt.params``, which the logic bench and the long record use. A
missing, unknown, non-positive or garbled parameter stops the model with a fatal error.

Known answer
------------

``tests/test_model.py`` arms the model with 1.34 V, 320 Ohm, 350 Ohm and 2.65 pF and
fires one avalanche. The anode passes 0.30 V 0.248 ns after the onset, within 10 ps of
the equation above. A current source of 2 mA into the plain sense-path RC would take
0.52 ns. The same test fails with twice the capacitance, with the two resistors swapped
and with twice the neutral-zone resistance, and it fails on a missing or garbled
parameter file.

Use in a readout testbench
--------------------------

.. code-block:: text

   iverilog -g2012 -o pixel.vvp model/kq_channel.sv rtl/kq_ctrl.sv pixel_tb.sv
   vvp -n pixel.vvp +kq_params=model/kq_channel_tt.params

The model idles while its anode and comparator are settled, so a frame of 1 ms with one
10 us gate costs only its edges.
