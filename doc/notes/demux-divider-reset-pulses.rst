Divider outputs pulsing during reset
====================================

In the first clk_div, c4i and c4q were each driven by one inverter from the
output node of the flop that holds them. During reset that node sits high while
ck keeps running, and the output stage of a true single-phase clock flop pulls
it down for a few picoseconds at every clock edge, until the precharged node
falls. c4i and c4q therefore pulsed high at every edge of their clock for the
whole reset. The pulses clocked the c2 flops and every demux flop, and the
start-up check took the first pulse for the first c4i rise.

Each output is now driven through a predriver and a driver from the flop that
holds its complement, so c4i, c4q and c2 come from a node that sits low, and
quiet, in reset. The output stages were also made weaker than the precharged
stages before them, so the dip on the high nodes stays far below the predriver
threshold.

The fault showed in testbench/demux_tb.sp at tt, where copy a reported
first_c4i_edge = 1 and c4i crossed VDD/2 for about 5 ps at each ck180 edge
before rst_n was released. With the fix, the same run reports first_c4i_edge = 3
at every corner and c4i, c4q and c2 stay below 1 mV in reset.
