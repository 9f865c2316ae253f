Late c2 in the serialiser
=========================

Failure
-------

The first ser_8to2 switched its bit 2 and bit 6 mux on c2 itself. With an earlier transistor
clk_div in place of the testbench's divider sources, c2 arrives about 50 ps after c4i at
ss (c4i 49 ps and c2 98 ps after the tck edge), and the write-path testbench
(testbench/tx_tb.sp at ss, with clk_div driving ser_8to2) read 11 of 96 bits wrong. With the
stand-in sources and c2 50 ps behind c4i, no bit was lost but sa settled only 5.3 ps
before tx_mux selected it, against the 10 ps that the timing budget asks for.

Cause
-----

The even stream takes bit 6 from the moment c4i rises with c2. A mux switched by c2
itself delivers bit 6 only after c2 and two more gate delays, so every picosecond that c2
trails c4i comes off the margin of the retiming latch.

Fix
---

The bit 2 and bit 6 mux now switches on c2 retimed to c4i falling, like the bit 1 and
bit 5 mux. Its edge falls 125 ps before bit 6 is needed, so the lag of c2 no longer
matters there. The other two muxes switch on c2 at the start or the middle of the gap
between their bits, where a late c2 costs nothing. The testbench now also runs a case
with c2 50 ps behind c4i. In that case sa settles 43.9 ps before it is selected at ss,
and with clk_div driving ser_8to2 no bit is lost at tt, ss or ff (41.6 ps at ss).
The lane, with the final clk_div, writes its burst without error at tt, ss and ff.

All figures are from testbench/tx_tb.sp and the lane, ngspice on the transistor schematics.
