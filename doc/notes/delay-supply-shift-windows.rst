Supply-shift windows of the delay testbench
===========================================

Failure
-------

The first supply-shift run of the delay testbench dropped every code from 63 to 0 at once, and read the delay
at code 0 as 274 ps instead of 149 ps at tt. With one 750 ps window a supply step, code 63 had not settled at
ss (14.75 ps of shift against 15.60 ps with a fixed supply).

Cause
-----

The jump of 63 units swallowed a ck0 edge, so the pairing of input crossings and ck0 edges slipped by a period.
The loads of code 63 take longer than one window to settle to the new supply at ss.

Fix
---

The codes now fall one at a time, 10 ps apart, and code 63 gets a settling window before each measured one.
Runs at ss with a fixed supply from an operating point, not kept in the project, agree with the stepped run to
0.001 ps.

Figures come from the delay testbench (testbench/delay_bench.sp with scripts/delay.py), ngspice on the transistor
schematics.
