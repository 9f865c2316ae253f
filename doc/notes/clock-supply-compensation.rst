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

None that meets the row yet. The loaded stages now run from a regulated supply inside delay_line (see the note
on the regulated line). The first regulator brought the shift at ss to 14.35 ps (+7.5 and -5.5 ps at code 0,
-11.7 and +14.4 ps at code 63) and at tt to 9.28 ps, but was set aside because the model's block measurement
could not follow its settling. The present regulator, with its reference fed from vdd and about 150 mV across
the pass device at ss, gives 9.97 ps at ss (+9.97 and -8.35 ps at code 0, +7.29 and -6.28 ps at code 63),
7.85 ps at tt and 5.69 ps at ff. It passes about 40 % of a supply step to vreg. The stage and reference
attempts above remain on record, and the attempts with a regulator are listed in the note on the regulated line.

The figures of the path come from testbench/delay_bench.sp at ss, tt and ff; the stage figures from
characterisation decks of transistor schematics at ss and ff.
