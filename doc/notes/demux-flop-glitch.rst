Output glitch of the demux flop
===============================

demux_flop is a true single-phase clock flop. When it holds a low output and
samples another low bit, its precharged node y must fall before the output stage,
which also conducts from the clock edge until y falls, can pull qb down. The first
version had a 2-fin precharged stage and a 4-fin output stage, so qb dipped deep
enough for q to reach 0.46 V at every clock edge at tt.

The precharged stage now has 4 fins and the output pull-down 2 fins in series,
so y falls first. A plain keeper would beat that weak pull-down, so the pmos
half of the keeper is cut off while the clock is high. The glitch on q is now
below 10 % of VDD at every corner, and the flop still holds its output while the
clock is stopped, as it is in reset.

The glitch showed in a characterisation run of one flop at tt, with d held low
and the clock running at 4 GHz.
