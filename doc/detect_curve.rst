Detect delay against anode peak
===============================

The comparator's delay grows as the avalanche lifts the anode less far above the 0.25 V
threshold. The curve below gives the delay from the avalanche onset to hit_n falling
(the comparator and its down-shifter) for anode peaks of 0.35 to 0.90 V at tt. The Stop
path adds the controller and kq_stop, which are not simulated here.

``make detect-curve`` runs ``benches/detect_curve.sp`` through
``curves/detect_curve.toml`` at tt, outside CI. The deck uses the weak bench's fixture
(``benches/analog_path.inc``): the analog path with its shifters, stdcell drivers
standing in for the controller, the bench SPAD and its bump, and one onset at 20 ns. A
first run with vth at 1.5 V, above the anode swing, finds the level at which the anode
settles with the nominal excess bias of 1.34 V. Because the avalanche is resistive, the
excess bias of each point is that bias scaled by the target peak over this level. Each
point is then run with vth at 0.25 V, and ``benches/detect_curve.py`` measures the peak
and the delay from its waveforms in the same way as the weak bench and writes
``build/detect_curve.csv``. ``scripts/plot_detect_curve.py`` draws the plot from the CSV.

.. list-table::
   :header-rows: 1

   * - Target peak
     - Excess bias
     - Anode peak
     - Onset to hit_n falling
   * - 0.35 V
     - 0.687 V
     - 0.350 V
     - 2.11 ns
   * - 0.40 V
     - 0.786 V
     - 0.400 V
     - 1.80 ns
   * - 0.45 V
     - 0.884 V
     - 0.450 V
     - 1.62 ns
   * - 0.55 V
     - 1.080 V
     - 0.550 V
     - 1.40 ns
   * - 0.70 V
     - 1.375 V
     - 0.700 V
     - 1.23 ns
   * - 0.90 V
     - 1.767 V
     - 0.900 V
     - 1.13 ns

.. image:: detect_curve.png

Run of ``make detect-curve`` on 2026-12-24 at tt (1.2 V, 3.3 V, 27 C), 100 s of CPU
time for the whole command. kq_switch, kq_rsense, kq_comp and kq_bias are simulated from
their extracted layouts, the shifters from their schematics. The first run settled the
anode at 0.682 V. The 0.45 V point equals the weak bench's nominal run at tt on the
same day (``signoff sim signoff/kotan_quench.toml weak --corner tt --samples 0``, same
excess bias, peak and delay). Every point was detected. Below about 0.45 V the delay
rises steeply, by 0.5 ns from 0.45 V to 0.35 V.

The run was repeated at commit fe77f35, after the release timer of kq_comp gained its run
delay and kq_bias its wider boost devices, and every delay in the table came out the same
at the two decimals given.
