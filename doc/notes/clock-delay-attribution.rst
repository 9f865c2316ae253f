Delay edges that see two codes
==============================

Failure
-------

The first delay bench held each code for three clock periods. At ss the step from code
62 to 63 came out as -0.07 ps, a reversal, while two static runs at codes 62 and 63 gave
a step of 2.85 ps. Units near the end of the line showed similar short steps.

Cause
-----

From the clock pins to ck0 the path takes 190 to 340 ps at ss, up to three periods.
The later edges of a code window were still in the line when the next code arrived, so
they picked up part of the next unit, and the last code lost part of its own.

Fix
---

The bench holds each code for six periods, and scripts/delay.py keeps only the edges
that were launched and reached ck0 within the same code window, less the first one.
Every code keeps at least two such edges at ss. The same run then gives steps that are
even within each group of units and no reversal.

The figures come from testbench/delay_bench.sp and two static runs at fixed codes, ngspice on the transistor schematics at ss; the static runs are not kept in the project.
