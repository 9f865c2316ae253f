Byte 0 of a write word on half a cycle
======================================

Failure
-------

The whole flow left a setup slack of −443.9 ps at slow and −358.3 ps at fast on the paths from ``wr_word`` into
the 32:8 stage. The paths end at the registers that take byte 0.

Cause
-----

Byte 0 was taken on the first falling edge of ``tx_clk2g`` after the word-clock edge, 250 ps after it, while
the top's constraints give ``wr_word`` 400 ps of input delay. The later bytes had two cycles through their
multicycle path, byte 0 kept the half cycle.

Fix
---

Byte 0 now leaves on the second falling edge, byte 3 on the fifth from a register loaded on the fourth, and the
word toggle passes from the rising edge of ``tx_clk2g`` to the falling edge through a flop of its own. Every
bit of ``wr_word`` is a two-cycle path in flow/constraint.sdc. The write latency grows by one ``tx_clk2g`` cycle
to 750 ps, which the logic testbench now checks (``tx_write_latency``). OpenSTA on the write side's Yosys
netlist, buffered before placement, gives +144.9 ps from ``wr_word`` against −312.7 ps before, with ideal
clocks and no wires. The flow has not been run again.
