Delay line duty collapse at the slow corner
===========================================

Failure
-------

testbench/delay_bench.sp at ss, with the line built as one inverter chain of 20 to 28
stages, lost every ck0 edge from code 44 to 56 upwards. With the code held at 63, the
high fraction of the chain nodes drifted from 0.46 at the first stage to 0.09 at the
twentieth, and the later nodes stopped toggling.

Cause
-----

A heavily loaded stage reaches the rail late in its half period, so a node that is
high for a little less than half a period starts its next edge from a lower level and
shortens the following pulse further. The duty error grows from stage to stage
instead of alternating in sign. Balancing the pull-up against the pull-down only moved
the code at which the line failed.

Fix
---

The line is now two complementary rails with a weak cross-coupled inverter pair at
every stage. The pair holds the rails in opposite states through every edge, so a duty
error cannot build up. The same bench now shows every edge at every code at ss, tt
and ff.

The figures come from testbench/delay_bench.sp at ss on the transistor schematics of the earlier single-chain line.
