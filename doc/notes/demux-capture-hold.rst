Hold at the 4 GHz capture
=========================

Failure
-------

With d_even and d_odd wired straight to the capture flops, testbench/demux_tb.sp at
ss read 12 of 48 bits wrong in copy a when its data changed 95.3 ps after the
sampling edge, 4.7 ps earlier than the window allows (toff_a = 99p). At the window
edge itself the capture still passed, with the data changing 0.5 ps after the c4i
edge at the demux pins.

Cause
-----

A bit that changes 100 ps after ck0 is captured on the next ck180 edge at 187.5 ps
plus the divider delay, and the next bit can arrive at 225 ps. With the demux load,
clk_div delays c4i by 34 ps at ss, so the hold side at the pins is 3.5 ps while the
setup side is 51.5 ps.

Fix
---

Each data input now passes through two minimum inverters before the capture flops.
They add about 15 ps at ss and track the divider delay over the corners, so the
window sits near the middle of the capture. The same testbench with toff_a and
toff_b moved until the first bit error shows 17.1 ps of hold margin and 20.8 ps of
setup margin at ss, and more than 21 ps on each side at tt and ff.

All figures are from testbench/demux_tb.sp, ngspice on the transistor schematics.
