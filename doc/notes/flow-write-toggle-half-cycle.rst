Write toggle on half a tx_clk2g cycle
=====================================

Failure
-------

On the two-bit part of the logic (the 8:32 stages, checkers and delay steppers of two bits and the 32:8 stage
of the first RTL), the flow routed with 0 violations but left a setup slack of -60.9 ps at the slow corner, on
the single path from ``tx.word_toggle`` (word_clk) to ``tx.toggle_seen`` (falling edge of tx_clk2g). Timing
repair after the tree could not improve it, since the path is one flop to the next through an inverter.
An OpenSTA session of its own on the final database, SDC and SPEF gives the same figure.

Cause
-----

The falling edge that samples the toggle comes 250 ps after the tx_clk2g edge from which the word clock is
divided. Of these, the divider's latency takes 100 ps, the word clock's tree 133 ps (three levels to its
443 sinks) against 73 ps for tx_clk2g's (92 sinks), the flop's clock to output 96 ps and the setup 33 ps. The tree of
the whole logic's word clock, with several thousand flops, will be deeper still. The single-engine RTL keeps this
path and also sends byte 0 of each write word on that first falling edge, straight from ``wr_word``.

Fix
---

None in the flow: no placement or repair setting shortens a clock tree's insertion by that much, and the
constraints describe the clocks as the slice makes them. The RTL must give the word_clk to tx_clk2g
crossing a whole cycle (sample the toggle and the first byte on the second falling edge, as the bytes after
it are), or launch them from a register on tx_clk2g.

The present RTL takes the toggle on the rising edge of ``tx_clk2g`` through a flop of its own and sends byte 0
on the second falling edge (flow-write-byte0-half-cycle).
