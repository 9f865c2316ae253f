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

Hold at fast after routing
--------------------------

Failure
~~~~~~~

The run through the sign-off on two rows of bits (build/flow_sim) ended with a worst hold slack of -40.07 ps at
fast on the ``tx_data`` outputs, after global routing's repair had left them at 10.3 ps.

Cause
~~~~~

The budget above is a number, and post_cts.tcl reads it once, right after the tree is built, from parasitics
estimated on the placement. Every later step reads the SDC that the step before it wrote, so the number stays
while the tree's arrival moves. On main's RTL (/work/runs/flow4/base) the mean arrival of the falling edge at
the write registers was 335.1 ps at slow and 237.3 ps at fast when the number was taken, and 273.2 ps and
180.0 ps on global routing's parasitics. The minimum output delay therefore still counted from 335.1 ps, and
global routing's repair inserted 269 hold buffers, three or four on each ``tx_data`` path, to reach 10 ps of
margin. Extraction after detailed routing moved the arrival once more, and the margin was lost. Taking the
later corner's arrival for hold at the faster corner adds the difference of the two (about 93 ps on global
routing's parasitics) to every path.

Fix
~~~

The registers of the 32:8 stage are now falling-edge flops (DFFLQx4) that see ``tx_clk2g`` without an
inverter, so at_mean_arrival finds a reference pin for the clock after all. The outputs take
``set_output_delay {*}[at_mean_arrival tx_clk2g] -clock_fall`` with the same 100 ps budget. The reference pin
stays in every SDC that the flow writes, so each step and each corner times the budget from the falling edge's
arrival at that register on the present layout. This is the rule that the sign-off states for every port
budget (from the mean clock arrival, with a reference pin, right at every corner), which the word ports
already follow. The earlier rule was the worst of the two corners only because no reference pin could be
found then.

On the placement of /work/runs/flow4/base, global routing's parasitics and the hold buffers already in place,
the new budget gives these slacks (OpenSTA, report_checks on ``tx_data*``):

============ ============ ============
Check        Fixed budget Reference pin
============ ============ ============
hold, fast   10.49 ps     162.71 ps
hold, slow   156.03 ps    221.68 ps
setup, slow  116.30 ps    187.94 ps
setup, fast  341.50 ps    315.04 ps
============ ============ ============

In a run with the new budget (/work/runs/flow4/comb) the clock tree step inserted 35 hold buffers and global
routing's repair 14, against 48 and 269 in /work/runs/flow4/base.
After the first pass of detailed routing of that run (/work/runs/flow4/comb_drt, the pass's 3,724 violations
left in place) and extraction with the kit's RCX rules, the falling edge reached the write registers at 240.4
ps at slow and 147.7 ps at fast on average. The ``tx_data`` outputs then had hold slacks of 138.29 ps at fast
and 187.84 ps at slow and setup slacks of 262.78 ps at slow and 333.50 ps at fast. The worst hold slack of the
top at fast was 14.81 ps (word_clk). A whole routed run with the new budget has not been made.
