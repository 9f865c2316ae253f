Duty error growing along the unregulated line
=============================================

Failure
-------

The unregulated line (24 stages on vdd, units of 1.2 to 2 fF with nmos switches gated at vdd) gave ck0 a
duty-cycle error of 7.85 ps at code 63 at ss on the delay testbench, and 25.8 ps with every wire load doubled.
Fed through the clock channel as in the block measurement, at ss with wire 3e-16 and code 63, it stopped
passing the clock at all: t19 swung only from 0 to 285 mV, t20 and t21 stayed at their rails and ck0 gave no
edge.

Cause
-----

At code 63 at ss a loaded stage does not settle within a half period, so a phase that is a little short starts
its next edge from short of the rail and ends up shorter still. The units make this worse, because an nmos
switch gated at vdd passes only the part of the swing below about 0.31 V at ss. Every edge then has a slow
foot near ground, which is where the short phases fail to settle. The cross-coupled pairs hold the two rails
complementary, but a duty error is common to both, so they cannot remove it. The line is an amplifier for the
duty error at these codes, and its gain sets what reaches ck0.

With the code held at 63 from the start and the clock fed through the clock channel, the high time of the true
rail less half a period was:

========================  ==========  ==========  ==========  ==========  ==========
Run                       ck_in       t1          t9          t17         ck0
========================  ==========  ==========  ==========  ==========  ==========
ss                        -1.25 ps    -6.3 ps     -12.4 ps    -24.9 ps    -36.6 ps
ss, wire 3e-16            -1.25 ps    -6.8 ps     -17.8 ps    -50.8 ps    no edge
========================  ==========  ==========  ==========  ==========  ==========

The error roughly doubles every eight stages at ss and grows faster with doubled wires until a phase vanishes.
The clock channel leaves ck_in with about -1.2 ps of duty error, which the line then multiplies. The RC stand-in
of the delay testbench gives ck_in a smaller error, which is why that bench still toggled with doubled wires.

The regulated line of the note on the regulated line, on the same deck, held the duty error of its rails flat
from t1 to t21 at ss with wire 3e-16 (within about 2 ps of -8 ps at the vdd/2 level, which its 0.55 V swing
offsets), so the same seed does not grow there. Its units are 0.5 to 0.8 fF and its stages are wider, so a
loaded stage settles within its half period.

Fix
---

The line is now the regulated one (see the note on the regulated line). Units with a transmission gate in place
of the nmos switch were tried on the unregulated line first, with the units scaled to give about the same delay
at code 63:

===============================================  =============================================
Attempt                                          ck0 at code 63, ss, wire 3e-16, clock channel
===============================================  =============================================
transmission-gate units at 0.6 to 1.0 fF         -28.1 ps, edges lost
transmission-gate units at 0.42 to 0.7 fF        -5.3 ps (delay 392.6 ps)
===============================================  =============================================

The smaller units still multiply the seed of ck_in by about four, so the regulated line was taken up instead.

The figures come from short decks of the clock source, the clock channel, clk_rx, delay_line and clk_buf with
the code held from the start (14 clock periods, ngspice on the transistor schematics), which are not kept in the
project.
