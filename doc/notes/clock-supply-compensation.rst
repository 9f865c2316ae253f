Clock path supply shift not compensated
=======================================

Failure
-------

A 35 mV step of every clock supply moves the strobe by 11.3 ps at code 0 and 15.5 ps at
code 63 at ss (delay testbench, schematic), against the 4 ps that the timing budget takes.
The whole path from the clock pins to ck0 is CMOS stages, about 196 ps at code 0 and
336 ps at code 63 at ss, and each stage slows by 5 to 7 % for a 35 mV drop there. The
shift is 12.5 ps at tt, 8.2 ps at ff and 17.6 ps at ss and 0 °C.

Cause
-----

A stage's delay is set by its transistors' current, which at ss rises faster than the
supply. Four stages that might cancel it were tried on characterisation decks at ss, none of
which is kept in the project:

==============================================================  =========================
Stage                                                           Delay change for -35 mV
==============================================================  =========================
inverter (3p/2n) into 2 to 20 kohm in series and 1 fF            +0.97 to +1.18 ps
current-starved inverter and plain inverter, beta-multiplier     +4.8 to +5.5 %
current-starved inverter, reference at 2 kohm                    +6.9 % (+3.4 % at ff)
the same with 30 kohm from the supply into the reference         +3.8 %, 31 % slower
==============================================================  =========================

A resistor cannot take over the delay because the next stage's gate capacitance sits on the
same node, so the inverter's own share stays. The reference current itself rises by 6.7 %
for 35 mV at ss, through drain-induced barrier lowering in its mirrors, which leaves a
starved stage with the sign of a plain one. A line of 22 starved stages, with 30 kohm from
the supply in its reference, moved code 0 by +16.2 and -13.4 ps at ss, no better than the present line.

Fix
---

None yet. The line is electrically unchanged and the shift is listed as missed. A starved stage needs a
bias current that falls slightly with the supply, which the reference above does not give
at 0.665 V without cascodes. Note that the starved stages did track the corners far better
than plain ones (a unit of 2 fF added 10.7 ps at ss and 8.8 ps at ff, against a ratio of
1.9 for the present line), so a supply-independent bias would also ease the range and step
rows.

The figures of the path come from testbench/delay_bench.sp at ss; the stage figures from
characterisation decks of transistor schematics at ss and ff.
