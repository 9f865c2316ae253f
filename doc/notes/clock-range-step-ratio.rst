Delay range at ff against the step at ss
========================================

Failure
-------

The line gives 73.5 ps of range at ff against the 110 ps that one UI, a window and the
probe codes need. Larger units or more of them push the largest step at ss past 4 ps or
stop the line at code 63 at ss.

Cause
-----

The range at ss is 1.9 times the range at ff (140.4 against 73.5 ps), so 110 ps at ff means
about 209 ps at ss, 3.3 ps a step on average. The steps must then be even within 20 %,
while the present ones run from 1.4 to 3.0 ps at ss: a unit adds about 0.75 ps a
femtofarad on a light stage and 2.4 ps a femtofarad on a loaded one, most likely because
its switch has time to charge it on a slow node. Three single-rail lines with one unit on each of
two neighbouring stages per code, 44 loaded stages, were tried on a characterisation deck
(clk_rx, the trial line and clk_buf at codes 0 and 63, ck0 duty error at ss and code 63):

==================================================  ==========  ==========  ================
Line                                                ff range    ss range    ck0 duty, ss 63
==================================================  ==========  ==========  ================
switch under a 0.9 fF unit, 8p/6n stages            110 ps      272 ps      0.6 ps
switch above a 1.5 fF unit, 12p/9n stages           62 ps       122 ps      4.1 ps
4-fin switch above a 1.0 fF unit, 8p/6n stages      146 ps      300 ps      2.4 ps
==================================================  ==========  ==========  ================

Fix
---

The loaded stages now run from a regulated supply (see the note on the regulated line). The first regulator,
higher at ss than at ff, brought the range at ss to 1.16 times the range at ff, and units of 0.5 to 0.8 fF gave
130.8 ps at ff with a largest step of 3.66 ps at ss, but it was set aside because the model's block measurement
could not follow its settling. The present regulator, whose reference is fed from vdd, holds vreg within 8 mV
over the corners, so the range at ss is 1.42 times the range at ff. The same units give 110.7 ps at ff with a
largest step of 2.94 ps at ss.

The figures of the trial lines come from testbench/delay_bench.sp at ss and ff and from characterisation decks
of transistor schematics (clk_rx, the trial line and clk_buf at fixed codes), which are not kept in the
project. The figures of the regulated lines come from testbench/delay_bench.sp at ss and ff on the transistor
schematics.
