Wake-up, attempt 3: boost three times as wide, Msettled_p twice as wide
=======================================================================

The boost devices of kq_bias were made three times as wide and Msettled_p twice as wide
in its extracted netlist, and the bias and channel benches were run at ss_hot.

awake_h rose 1.76 ns after en_h and the reset time reached 6.00 ns, on its limit. The
faster trip moves time from the wake-up into the settling of pload, which ready waits
for, so the sizes stay as drawn (2.38 ns and 5.80 ns) and the row wake_up stays open
with its best figure.
