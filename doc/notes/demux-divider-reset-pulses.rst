Divider outputs pulsing during reset
====================================

Failure
-------

In testbench/demux_tb.sp at tt, the start-up check of the first clk_div reported
first_c4i_edge = 1 instead of 3. c4i and c4q crossed VDD/2 for about 5 ps at every
edge of their clock for the whole reset, and the check took the first of these
pulses for the first c4i rise.

Cause
-----

Each output was driven by one inverter from the output node of the flop that holds
it. In reset that node sits high while ck keeps running, and the output stage of a
true single-phase clock flop conducts from the clock edge until its precharged node
falls, so it pulled the node down briefly at every edge. The output stage was also
four times as wide as the precharged stage before it. The pulses clocked the c2
flops and every demux flop during reset.

Fix
---

Each output is now driven through a predriver and a driver from the flop that holds
its complement, so c4i, c4q and c2 come from a node that sits low, and quiet, in
reset. The precharged stages were made as strong as the output stages, so the dip on
the nodes that sit high stays far below the predriver threshold. The same testbench
now reports first_c4i_edge = 3 for both copies at tt, ss and ff, with c4i, c4q and c2
below 1 mV in reset.

All figures are from testbench/demux_tb.sp, ngspice on the transistor schematics.
