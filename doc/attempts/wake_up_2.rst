Wake-up, attempt 2: boost and Msettled_p twice as wide
======================================================

The boost devices and the replica comparator's PMOS Msettled_p of kq_bias were made twice
as wide in its extracted netlist, and the bias and channel benches were run at ss_hot.

awake_h rose 1.95 ns after en_h, within the 2 ns of the row wake_up, but the reset time
grew to 5.92 ns against its limit of 6 ns, with pload still settling after the trip.
Since the reset time is a limit of the specification and the wake-up time is a budget
line of the plan, the change was not kept.
