Long record on the model
========================

``make model-record`` runs ``benches/model_record_tb.sv`` on the real-number model with
``model/kq_channel_tt.params`` (the model bench's parameters at tt) in Icarus, outside
CI. Each frame is 1 ms with one 10 us gate, and avalanche arrivals within the gate are a
Poisson process drawn with the fixed seed 7. The model is integrated with a 5 ps step
here, against 1 ps in the model bench, which moves its detect delay by under 5 ps.

A detected avalanche is one that gives a Stop within 3 ns of its onset. The dead time
is the mean time from the onset of a detected avalanche to the next rise of ready in
the same gate, and the counted rate is compared with the non-paralysable dead-time
formula n / (1 + n tau), with n the offered rate of the record. An avalanche whose onset
falls while the channel arms is aborted without Stop, and one that starts on an armed
channel while the gate falls may give no Stop. Every arrival without a Stop counts as
lost. A stuck avalanche lasts over 30 ns, and a missed one starts on an armed channel
inside the gate and gives no Stop.

.. list-table::
   :header-rows: 1

   * - Rate
     - Gates
     - Arrivals
     - Stops
     - Aborted
     - Cut by the gate
     - Lost
     - Dead time
     - Counted
     - Formula
     - Stuck
     - Missed
   * - 0.1 MHz
     - 200
     - 198
     - 198
     - 0
     - 0
     - 0
     - 37.3 ns
     - 0.0990 MHz
     - 0.0986 MHz
     - 0
     - 0
   * - 1 MHz
     - 100
     - 1003
     - 968
     - 1
     - 0
     - 35
     - 37.3 ns
     - 0.968 MHz
     - 0.967 MHz
     - 0
     - 0
   * - 3 MHz
     - 50
     - 1528
     - 1391
     - 5
     - 1
     - 137
     - 37.4 ns
     - 2.782 MHz
     - 2.742 MHz
     - 0
     - 0
   * - 10 MHz
     - 20
     - 2017
     - 1457
     - 18
     - 0
     - 560
     - 37.7 ns
     - 7.29 MHz
     - 7.30 MHz
     - 0
     - 0
   * - 30 MHz
     - 10
     - 3015
     - 1408
     - 52
     - 0
     - 1607
     - 38.6 ns
     - 14.08 MHz
     - 13.93 MHz
     - 0
     - 0

Run of ``make model-record`` on 2026-12-24 at commit fe77f35, with the parameters of
``model/kq_channel_tt.params`` written at that commit. The figures come from the model,
not from transistors. The counted rate follows the dead-time formula within 1.5 % up to
30 MHz, no avalanche stuck and none was missed. The dead time grows from 37.3 ns to
38.6 ns with the rate because more arrivals fall into the arming window, where each one
is aborted and costs a further hold-off. The first run of the record, before the
controller was restructured, took 104 s of CPU time for the five rates and gave dead
times of 36.7 to 38.3 ns.
