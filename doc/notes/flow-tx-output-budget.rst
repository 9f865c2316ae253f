Write outputs against an inverted clock
=======================================

Failure
-------

The first flow run on a two-bit part of the logic stopped in clock tree synthesis, when the constraints were
read again after the tree was built: the mean-arrival helper of the sign-off tool found no reference pin for
``tx_clk2g`` ("reaches every register inverted") and raised an error.

Cause
-----

The write side runs on the falling edge of ``tx_clk2g``. The kit has no falling-edge flop with an asynchronous
reset, so synthesis puts an inverter in front of each register's clock pin, and no register of ``tx_clk2g``
sees the rising edge that a reference pin must carry.

Fix
---

The output delays of ``tx_data`` now count from the mean clock arrival at the write registers, taken by the
same helper one corner at a time: the earlier corner's arrival for setup and the later corner's for hold, so
neither check is optimistic at either corner. Before the tree both are zero. The run then passed the tree and
reached routing (flow/run.sh on the part, two bits).
