Kotan-Quench datasheet
======================

Kotan-Quench is the gated active quenching channel of one pixel of an infrared
time-of-flight readout on IHP SG13G2. It arms an externally biased InGaAs SPAD when the
range gate opens, reports an avalanche to the pixel's time counter on ``stop``, quenches
the diode, holds it off for about 30 ns, re-arms within the same gate and sleeps between
gates. Between gates it draws only leakage.

The anode is held at vddh while the gate is low, so the diode sits below breakdown. When
the gate rises, the arm NMOS and a short reset assist pull the anode to ground through
the rppd sense resistor, which places the diode above breakdown by its excess bias. An
avalanche lifts the anode by its current times the sense resistance. A PMOS-input
comparator, whose tail current flows only while the gate is open, compares the anode with
an external 0.25 V threshold. The threshold is a reference of its own, so the detection
margin does not move with the threshold of an inverter. The comparator's report of
"below" sets ``ready``, and the next report of "above" raises ``stop``. The controller
then opens the arm NMOS, the quench PMOS lifts the anode back to vddh, and a
current-starved timer holds the channel off before it re-arms.

Block diagram
-------------

.. code-block:: text

            vddh                                 ibias   vth
             |                                     |      |
        +----------+   arm_h, assist_h        +--------+  |
 anode -+ kq_switch|<----------------------+  | kq_bias|  |
   |    +----+-----+   assist_on_h -----+  |  +--------+  |
   |         | sense_low                |  |  tail, pload, awake_h
   |    +----+-----+                    v  |      v       v
   +----+ kq_rsense|              +---------------------------+  hit_h, late_h
   |    +----------+              |          kq_comp          |---------+
   +----------------------------->| inp                   inn |         |
                                  +---------------------------+         v
                                                                   kq_ls_down x3
                 kq_ls_up x3  <------- arm, assist, en -------+        | hit_n, awake, late
                                                              |        v
   gate, rst ---------------------------------------------> kq_ctrl (sg13g2_stdcell) ---> ready
                                                              |   ^    | stop_set_n
                                         start_hold, start_watch   |    v
                                                              v   |  kq_stop ---> stop
                                                        kq_holdoff x2 (ihold1, ihold2)
                                                          done_hold, done_watch

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - kq_switch
     - quench PMOS to vddh, arm NMOS to vss, reset assist NMOS with its vddh one-shot,
       break-before-make drivers
   * - kq_rsense
     - rppd sense resistor of 300 Ohm, 5 um wide
   * - kq_comp
     - PMOS-input preamp, gain stage and restoring inverters, clamp to "above" while the
       channel arms, release timer
   * - kq_bias
     - cascode mirror from ibias, switched 40 uA tail, stage-2 load bias, hold-off
       currents, wake-up flag
   * - kq_holdoff
     - current-starved delay of about 30 ns on cap_cmim, twice (hold-off and arming
       watchdog)
   * - kq_ls_up, kq_ls_down
     - level shifters between vdd and vddh
   * - kq_ctrl, kq_stop
     - asynchronous controller on sg13g2_stdcell, Stop latch with its metastability
       filter

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - anode
     - inout
     - 0 to vddh
     - SPAD anode, through its bump
   * - gate
     - input
     - vdd
     - range gate, high while detecting, low for sleep
   * - rst
     - input
     - vdd
     - asynchronous reset, high clears the controller and both timers
   * - stop
     - output
     - vdd
     - rises at a detection, falls at the end of its hold-off
   * - ready
     - output
     - vdd
     - armed, the anode below threshold and Stop enabled
   * - vth
     - input
     - analog
     - detection threshold, 0.25 V through 1 kOhm
   * - ibias
     - input
     - analog
     - bias reference, 10 uA sunk from the pin
   * - vddh, vdd, vss
     - supply
     -
     - 3.3 V, 1.2 V and ground (substrate and both grounds)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - vddh
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - Threshold vth
     -
     - 0.25 V
     -
   * - Bias reference ibias
     -
     - 10 uA
     -
   * - SPAD excess bias
     -
     - 1.34 V
     -
   * - SPAD junction plus bump
     -
     - 2.5 pF
     -

Every figure below was taken at four corners: tt (tt, 1.2 V, 3.3 V, 27 C), ss_cold (ss,
1.08 V, 3.0 V, -20 C, resistors and capacitors wcs), ss_hot (ss, 1.08 V, 3.0 V, 85 C,
wcs) and ff_hot (ff, 1.32 V, 3.6 V, 85 C, bcs).

Operation
---------

rst clears the controller and both timers, and must be pulsed once after power-up. With
the gate low the channel sleeps: the arm NMOS is open, the quench PMOS holds the anode at
vddh, the comparator's tail is off and every output is low.

.. list-table::
   :header-rows: 1

   * - State
     - Entered when
     - Anode
     - ready
     - stop
   * - sleep
     - rst, or the gate low and any Stop finished
     - vddh
     - 0
     - 0
   * - arming
     - the gate rises, or the hold-off ends while the gate is high
     - falling to 0 V
     - 0
     - 0
   * - ready
     - the released comparator reports the anode below vth
     - near 0 V
     - 1
     - 0
   * - hold-off
     - an avalanche while ready
     - back to vddh
     - 0
     - 1
   * - recovery
     - an avalanche that started while the channel armed, or the arming watchdog
     - back to vddh
     - 0
     - 0

When the gate rises, arm and the assist take the anode down while the comparator's
bias wakes. The comparator is held at "above" until it is awake and the assist has
ended, and ready rises once it then reports the anode below vth. An avalanche on an
armed channel raises stop, which opens the arm NMOS and lets the quench PMOS lift the
anode. Stop falls at the end of the hold-off, and the channel arms again if the gate is
still high. Stop is set on the level of ready with the comparator reporting "above", so
a report shorter than the controller's own loop still ends in a whole Stop.

An avalanche that starts while the anode still falls is held near 0.7 V and is never
reported as "below". The release timer then flags it, the channel aborts the arming
without Stop, quenches the diode and re-arms after a hold-off. An avalanche that races
the gate's fall gives either a whole Stop, which lasts until the end of its hold-off even
past the gate's fall, or none. The Stop latch's filter holds the port low while the
latch is undecided, so the time counter never sees a runt.

.. code-block:: text

   gate     ___/-------------------------------------------------------------\______
   trigger  ___________^________________________________________^_________________
   anode    ---\___________/----------------------------------\______/------------
   ready    _______/-----\___________________________________/-----\______________
   stop     _____________/--------- hold-off, about 30 ns ---\_____/-------------\_
                 |<- reset ->|<- detect
                 time         delay

The gate's fall in the last pulse comes during a hold-off, so that Stop runs to its end
and the channel then sleeps.

Electrical characteristics
--------------------------

Min and max are the least and greatest values over the four corners, and typ is the
value at tt. The timing figures come from the channel bench (one gate, a first avalanche
exactly as ready rises and a second one 70 ns later). Where the bench fires two
avalanches, min and max are taken over both and typ is the worse one.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
   * - Detect delay
     - nominal 2 mA avalanche, onset to the Stop edge
     - 1.53 ns
     - 1.65 ns
     - 2.11 ns
     - at most 3 ns (1.5 ns at tt, stretch)
   * - Detect delay, weak avalanche
     - 0.45 V anode peak, onset to hit_n falling
     - 1.62 ns
     - 1.62 ns
     - 1.95 ns
     - detected at every corner
   * - Weak avalanche, mismatch
     - 0.45 V peak, 20 samples at tt, offset included
     -
     - 20 of 20 detected
     -
     - every sample
   * - Quench time
     - onset until the anode is within 0.2 V of vddh
     - 3.16 ns
     - 3.53 ns
     - 4.94 ns
     - at most 7 ns
   * - Reset time
     - gate rise until the anode is below 0.1 V and ready is high
     - 2.65 ns
     - 3.14 ns
     - 4.97 ns
     - at most 6 ns
   * - Hold-off
     - first Stop pulse of the channel bench
     - 30.2 ns
     - 34.5 ns
     - 38.3 ns
     -
   * - Quench time, avalanche while arming
     - worst over the onset sweep, first arming and re-arm
     - 3.98 ns
     - 4.39 ns
     - 6.18 ns
     - at most 7 ns (own row)
   * - Late Stops, avalanche while arming
     - Stop over 3 ns after the onset
     - 0
     - 0
     - 0
     - 0 (own row)
   * - Stop runts at the gate's fall
     - onset bisected against the gate's fall
     - 0
     - 0
     - 0
     - 0 (own row)
   * - Longest hang of the Stop latch
     - same sweep, the port held low meanwhile
     - 0.50 ns
     - 0.88 ns
     - 2.94 ns
     -
   * - False Stops
     - gates of 10, 20 and 100 ns, and an empty 10 us gate
     - 0
     - 0
     - 0
     - 0
   * - Wake-up
     - en_h rising to awake_h rising
     - 1.02 ns
     - 1.17 ns
     - 1.85 ns
     - at most 2 ns (own row)
   * - Comparator delay
     - block bench, anode ramp 0 to 0.7 V in 0.5 ns
     - 0.84 ns
     - 0.84 ns
     - 1.01 ns
     - at most 1.2 ns (own row)
   * - Comparator offset
     - no mismatch, trips of a 1 mV/ns sweep averaged
     - -0.24 mV
     - -0.06 mV
     - 0.09 mV
     -
   * - Comparator hysteresis
     - same sweep
     - 9.9 mV
     - 10.3 mV
     - 11.0 mV
     -
   * - Sense path
     - rppd and arm NMOS carrying 2 mA
     - 308 Ohm
     - 332 Ohm
     - 376 Ohm
     -
   * - Arm NMOS
     - on-resistance carrying 2 mA
     - 33.4 Ohm
     - 35.3 Ohm
     - 48.5 Ohm
     - at most 60 Ohm (own row)
   * - Comparator tail current
     - gate open
     - 39.8 uA
     - 39.9 uA
     - 40.1 uA
     -
   * - Average power
     - 1 kHz frames, 10 us gates, one avalanche a gate, bias reference excluded
     -
     - 2.48 uW
     -
     - at most 15 uW at tt
   * - Sleep current
     - vdd and vddh together, bias reference excluded, ff_hot
     -
     -
     - 0.181 uA
     - at most 1 uA at ff_hot

Source: ``.ci/run`` on a clean clone on 2026-12-24, at commit e331eb7, whose
``signoff run -j 8 signoff/kotan_quench.toml`` ended SIGNOFF PASS. kq_switch, kq_rsense,
kq_comp and kq_bias are simulated from their extracted layouts (Magic, wiring capacitance only). The shifters, timers, kq_stop and the
synthesised controller are simulated from their schematics and stdcell netlists, and the
routes between the blocks are estimated wire loads, because the channel itself is not
drawn. The SPAD is the bench model (320 Ohm neutral zone, 2.0 pF, 0.5 pF bump). The
detect delay misses its 1.5 ns stretch goal at tt (see Open items).

The detect delay grows as the anode peak falls toward the threshold. At tt, onset to
hit_n falling is 1.13 ns for a 0.90 V peak, 1.62 ns for 0.45 V and 2.11 ns for 0.35 V
(``make detect-curve``, extracted core, 2026-12-24), and the controller and Stop latch
add about 0.36 ns.

.. image:: detect_curve.png

.. image:: channel_tt.png

Supply sequencing
-----------------

The channel keeps the diode below breakdown only while the quench PMOS can hold the
anode above the excess bias, so the cathode bias is applied only while vddh is within
its range and is removed before vddh leaves it, at power-down and at any drop of vddh.
The gate is held low while vddh is outside its range. Below about 1.3 V of vddh a dark
count latches an avalanche whose current grows as vddh falls, to about 1.7 mA with vddh
at 0 V, and which flows until vddh comes back above 1.31 V. With the gate open the
channel still detects counts down to a vddh of about 1.8 V (the last Stop at 1.81 V at
tt and 1.83 V at ss_hot), and below that a count can be missed. No reset is needed
after such an event. The runs behind these figures are recorded in ``doc/supply.rst``
(``make vddh-ramp`` at commit fe77f35, transistors with the core extracted).

Real-number model
-----------------

``model/kq_channel.sv`` models the channel and its SPAD for the readout chip's
simulations, in Icarus and without the PDK. Its controller is the RTL itself, and its
analog part is the anode equation, the comparator's overdrive law and the delays of the
shifters, bias, timers and controller, read from a parameter file. The parameter file is
written at each corner from the block benches by the model bench, and
``model/kq_channel_tt.params`` holds the one of tt.

.. code-block:: text

   iverilog -g2012 -o pixel.vvp model/kq_channel.sv rtl/kq_ctrl.sv pixel_tb.sv
   vvp -n pixel.vvp +kq_params=model/kq_channel_tt.params

The model bench runs the block benches at each corner, writes their figures into the
parameter file, runs the channel on transistors and the model on the same stimulus, and
compares their detect delays. In the sign-off run named above the worse of the two
avalanches differed by 0.067 ns at tt, 0.076 ns at ss_cold, 0.101 ns at ss_hot and
0.054 ns at ff_hot, against 0.3 ns. The model's detect delays were 1.68, 1.95, 2.19 and
1.59 ns and its hold-off 32.9, 33.7, 37.2 and 28.8 ns.

A long record on the model (``make model-record``, 2026-12-24) ran 10 us gates in 1 ms
frames with random arrivals at 0.1 to 30 MHz. The counted rate follows the
non-paralysable dead-time formula with a dead time of 36.7 to 38.3 ns within 1.4 %, and
no avalanche was stuck or missed (``doc/model_record.rst``). The model's equations,
ports and known-answer test are described in ``doc/model.rst``.

Layout
------

kq_switch, kq_rsense, kq_comp and kq_bias are drawn in Magic by the scripts in
``layout/``. Each passes the kit's DRC with zero errors and LVS against its schematic in
its own configuration, and the project's rules script finds no LU.b or wide-metal
violation.

.. list-table::
   :header-rows: 1

   * - Block
     - Area
   * - kq_switch
     - 2538.9 um2
   * - kq_rsense
     - 135.9 um2
   * - kq_comp
     - 313.8 um2
   * - kq_bias
     - 1275.3 um2
   * - core, four blocks
     - 4264 um2

The drawn blocks put 28.5 fF of wiring on the anode. Areas and wiring are from the
configurations of the blocks and the channel bench at tt in the CI run of 2026-12-24
(``doc/layout.rst``).

.. image:: layout_kq_switch.png
.. image:: layout_kq_comp.png
.. image:: layout_kq_bias.png
.. image:: layout_kq_rsense.png

Controller implementation
-------------------------

The controller is ``rtl/kq_ctrl.sv``, synthesised by Yosys onto sg13g2_stdcell for the
channel's simulations. ``make flow`` also takes it through the kit's stock OpenROAD flow
with the slow and fast Liberty and a 5 % derate, against the port-to-port budgets of
``flow/kq_ctrl.sdc``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Violations after detailed routing
     - 0
     - 0
   * - Setup slack, slow corner (1.08 V, 125 C)
     - 0.009 ns
     - at least 0
   * - Hold slack, slow corner
     - 0.136 ns
     - at least 0
   * - Setup slack, fast corner (1.32 V, -40 C)
     - 0.237 ns
     - at least 0
   * - Hold slack, fast corner
     - 0.058 ns
     - at least 0

These figures come from the flow's routed layout in the sign-off run named above. The
setup margin at the slow corner is small, and its Liberty is at 125 C, above the 85 C of
ss_hot (``doc/flow.rst``). The channel's own benches simulate the Yosys netlist and meet
their timing rows at every corner.

Open items
----------

Every row of the specification is met. The following targets are not.

- The detect delay at tt is 1.65 ns against the 1.5 ns stretch goal, which gates
  nothing.
- The four drawn blocks take 4264 um2 against the plan's target of 3000 um2.
