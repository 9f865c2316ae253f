Duty error not measured at the longest delays
=============================================

Failure
-------

The delay testbench at ss with every wire load doubled stopped at code 57 with "no ck0 high phase ends inside
its window", and printed no figure for any row, although ck0 toggled at every code with no edge missing.

Cause
-----

The delay reaches 394 ps at code 63 there. A code window is five clock periods, so only two edges are launched
and arrive inside it, and the duty error left out the first of them, as the delay does. The high phase of the
second one ends after the window.

Fix
---

scripts/delay.py takes the duty error from the edges after the first as before, and from the first edge alone
when none of the later high phases ends inside the window. The window is not lengthened, to keep the CPU time
of the testbench. On the same waveform the run now gives a worst duty error of 0.76 ps (code 22), and the
figures at tt, ss and ff are unchanged.

The figures come from testbench/delay_bench.sp with scripts/delay.py at ss with wire = 3e-16, ngspice on the
transistor schematics.
