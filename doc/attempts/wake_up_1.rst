Wake-up, attempt 1: boost devices twice as wide
===============================================

The boost devices of kq_bias, which lift the sink gates until the tail replica trips
the current comparator, were made twice as wide in the extracted netlist of kq_bias.
The bias and channel benches were run on that netlist at ss_hot.

awake_h rose 2.12 ns after en_h, against the 2 ns of the row wake_up, and the reset time
grew from 5.80 ns to 5.88 ns against its limit of 6 ns. An earlier trip leaves the
stage-2 load bias (pload) to settle more slowly after the trip, and ready waits for it.
The change was not kept.
