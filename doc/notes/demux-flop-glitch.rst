Output glitch of the demux flop
===============================

Failure
-------

A characterisation run of one demux_flop at tt, with d held low and a 4 GHz clock,
showed q rising to 0.46 V at every clock edge.

Cause
-----

demux_flop is a true single-phase clock flop. When it holds a low output and
samples another low bit, its precharged node y must fall before the output stage,
which conducts from the clock edge until y falls, pulls qb down. The first version
had a 2-fin precharged stage and a 4-fin output stage, so qb dipped below the
threshold of the output inverter.

Fix
---

The precharged stage now has 4 fins and the output pull-down 2 fins in series, so y
falls first. A plain keeper would beat so weak a pull-down, so the pmos half of the
keeper is cut off while the clock is high. The same run now shows a glitch on q
below 1 % of VDD (5.1 mV at ss) at tt, ss and ff, and the flop still holds its
output while its clock is stopped, as it is in reset.

The figures come from a characterisation deck of one demux_flop (transistor schematic), which is not kept in the project.
