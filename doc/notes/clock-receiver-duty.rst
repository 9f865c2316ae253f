ck0 duty-cycle error from clk_rx through the clock channel
==========================================================

Failure
-------

Fed through the clock channel, the block measurement gave ck0 a duty-cycle error of -1.54, -2.46 and -1.42 ps
at tt, ss and ff, and -2.70 ps at ss with wire 3e-16, against 1 ps at every code. The delay testbench, whose RC
stand-in fed clk_rx, still met the row (0.48, 0.68 and 0.25 ps).

Cause
-----

Three errors add up at the early codes. The single-ended output y of the mirror-loaded pair rises later than it
falls, because the rising edge passes through the mirror, and the one restoring inverter turned that into a
steady error at ck_in of -0.62, -1.04 and -0.90 ps at tt, ss and ff. Fed from the RC stand-in, the same receiver
gave ck_in -0.02 ps at ss, so the delay testbench did not show it.

The clock channel adds an error of its own in the first cycles. The block measurement starts every node at 0 V,
and the step of the sources at that moment returns to the pins as an echo about 650 ps (five periods) later,
when it has been reflected at both ends. A linear load in place of clk_rx (the termination and 10 fF per pin)
showed the same differential duty error at the pins as the real receiver, so the receiver plays no part in
it. With 50 ohm per side against the channel's odd-mode impedance of about 43.6 ohm, the echo took the pins'
duty error in the sixth cycle to -0.83, -1.32 and -0.19 ps at tt, ss and ff, in proportion to the reflection
at the termination. The block measurement takes code 0 on the fifth cycle, which carries the first part of
the echo.

The delay line adds the rest. At ss it takes ck0 about 0.55 ps more negative than ck_in at code 0.

Fix
---

clk_rx is now made of two mirror-loaded pairs, each half the size of the old one, with their inputs swapped.
Their outputs y1 and y2 carry the same edge asymmetry, so after the two restoring inverters the error is
common to a and b. A weak cross-coupled pair between a and b averages the two crossings and removes most of it.
The driver of ck_in is on a, and a half-size dummy loads b. The termination is 44 ohm per side, which matches
the channel's odd-mode impedance at tt and keeps the reflection at the termination within about 0.05 at ss and
ff. Each input pin still sees two 10-fin gates, the load of the old 20-fin pair.

Results
-------

Block measurement (scripts/model_params.py run by hand, one corner at a time, ngspice on the transistor
schematics), with the figures of the old receiver in parentheses:

=========================  ===============  ===============  ===============  ===============
Figure                     tt               ss               ff               ss, wire 3e-16
=========================  ===============  ===============  ===============  ===============
worst ck0 duty (ps)        -0.45 (-1.54)    -0.99 (-2.46)    -0.35 (-1.42)    -1.20 (-2.70)
code of the worst duty     0                0                22               0
strobe at code 0 (ps)      530.9 (527.1)    572.7 (568.0)    504.0 (500.9)    591.9 (586.2)
strobe range (ps)          133.2 (133.2)    157.8 (158.1)    111.4 (111.2)    178.0 (178.9)
largest step (ps)          2.46 (2.47)      3.03 (2.99)      1.94 (1.94)      3.93 (3.83)
CPU, all runs (s)          353              365              392              390
=========================  ===============  ===============  ===============  ===============

The worst duty error at ss is at code 0, where the echo and the delay line's own error add. From code 2 on it
stays between -0.41 and +0.47 ps at ss. With doubled wires the row is still missed: the error runs from -1.20 ps
at code 0 to +1.06 ps at code 62, a spread of more than 2 ps that no shift of ck_in can bring inside 1 ps.

The receiver is 3 to 5 ps slower from the pins to ck_in than the old one (29.5 against 24.4 ps at ss, 20.9
against 17.5 ps at ff on the short deck), which moves the strobe at code 0 and leaves the range unchanged.
That extra delay also moves with the supply, so the supply-shift row, which was already missed, is 0.4 to
0.7 ps further off.

Delay testbench (testbench/delay_bench.sp with scripts/delay.py, RC stand-in feed, ngspice on the transistor
schematics), with the figures of the old receiver in parentheses:

===========================  ===============  ===============  ===============
Figure                       tt               ss               ff
===========================  ===============  ===============  ===============
delay at code 0 (ps)         186.1 (182.3)    228.6 (223.8)    158.8 (155.8)
range (ps)                   132.6 (132.6)    157.1 (157.2)    110.7 (110.7)
largest step (ps)            2.43 (2.41)      2.91 (2.94)      1.95 (1.98)
reversals                    0 (0)            0 (0)            0 (0)
worst duty error (ps)        0.62 (0.48)      0.39 (0.68)      0.46 (0.25)
code of the worst duty       61               22               60
worst supply shift (ps)      8.31 (7.85)      10.54 (9.97)     6.33 (5.69)
clk_rx power, code 0 (uW)    138.1 (128.7)    104.1 (96.1)     208.8 (196.6)
CPU (s)                      352              360              410
===========================  ===============  ===============  ===============

ck_in on this bench has a duty error of +0.20, +0.23 and +0.16 ps at tt, ss and ff, measured on the first cycle of
the code 0 window. The duty row holds at every corner, but the worst error rose at tt and ff, because ck_in now
runs about 0.2 ps long on this bench and the delay line's own error is positive at the high codes there. At ff the
range of 110.7 ps still meets the 110 ps of the full-window row with 0.7 ps to spare. The CPU seconds move with
the load of the machine. Run side by side by hand at ff, the deck took 371 CPU s with the old receiver and 381 s
with the new one, and the old one gave its recorded figures again.

Delay testbench feed
--------------------

The delay testbench keeps its RC stand-in. Fed from the clock source through the clock channel, with the
source moved 86 ps earlier so that a falling crossing still reaches the pins at each window start, the run at
ss took 597 CPU s against 360 s for the stand-in, run side by side on the same machine, which is 66 % more.
That run gave a range of 157.4 ps, a largest step of 2.94 ps, no reversal, a worst duty error of 0.62 ps (code
23), a worst supply shift of 11.88 ps and 0.03 ps of duty error at ck_in. The block measurement already
carries the clock channel into the ck0 duty error at every code.

Attempts
--------

Each attempt was run on a short deck of the clock source, clock channel, clk_rx, delay_line held at code 0 and
the clk_buf loads of the block measurement, started at 0 V as the block measurement is, over 22 clock periods.
The duty error of ck_in is the steady one, and that of ck0 the worst from the fifth cycle on, the first that
the block measurement takes:

===================================================================================  ===============  ===============  =========  =============
Receiver                                                                             ck_in, ss / ff   ck0, ss / ff     delay, ss  power, ss
                                                                                     (ps)             (ps)             (ps)       / ff (uW)
===================================================================================  ===============  ===============  =========  =============
old receiver, 50 ohm                                                                 -1.04 / -0.90    -2.66 / -1.40    24.4       101 / 206
symmetric pair with common-mode feedback, inverters 4p/3n, cross pair 2p/1n, 50 ohm  -0.78 / -0.61    -2.18 / -0.96    not taken  121 / 240
the same, cross pair 4p/3n                                                           -0.34 / +0.19    -1.90 / -0.26    47.2       136 / 263
the same, cross pair 8p/6n                                                           a and b latch    no clock
the same as 4p/3n, 44 ohm                                                            -0.69 / not run  -1.40 / not run  49.7       137 / not run
the same, inverters 4p/4n, 50 ohm                                                    +1.27 / not run  +0.80 / not run  39.9       134 / not run
the same, 46 ohm                                                                     +1.22 / not run  +0.75 / not run  40.8       135 / not run
the same, inverters 5p/4n, 44 ohm                                                    +0.32 / +0.37    -0.54 / +0.48    38.7       134 / 263
two swapped mirror-loaded pairs, inverters 4p/2n, 44 ohm                             -0.65 / -0.60    -1.86 / -1.15    32.0       110 / 220
the same, inverters 4p/3n                                                            +1.19 / +0.55    +0.68 / +0.62    29.4       111 / 220
the same, inverters 5p/3n (kept)                                                     +0.05 / -0.12    -1.08 / -0.64    29.5       111 / 220
kept, driver 8p/5n                                                                   +1.71 / +1.04    +2.10 / +1.86    29.1       111 / 219
kept, inverters 8p/5n                                                                -0.16 / -0.06    -1.24 / -0.52    28.2       113 / 223
kept, dummy 8p/6n                                                                    +0.03 / not run  -1.14 / not run  30.0       114 / not run
kept, driver 9p/7n                                                                   -0.15 / not run  -1.53 / not run  29.2       112 / not run
kept, driver 11p/8n                                                                  +0.46 / -0.04    -0.81 / -1.03    28.6       113 / 223
===================================================================================  ===============  ===============  =========  =============

The symmetric pair with resistor common-mode feedback balanced ck_in as well, but its outputs swing less and
more slowly, so it was 14 ps slower at ss and took a third more power. The kept receiver takes 10 % more power
than the old one (111 against 101 uW at ss, 220 against 206 uW at ff) and stays far inside the 0.6 mW of the
energy budget. The sizes around the kept one move ck_in by up to 1.7 ps for a fin, so the restoring inverters
and the driver cannot be trimmed more finely than this. The larger drivers also change the edges that the delay
line sees, which moved ck0 at ff in the other direction from ck_in.

The figures of the attempts come from the short decks, which are not kept in the project (ngspice on the
transistor schematics). Those of the results come from scripts/model_params.py run by hand at tt, ss, ff and ss
with wire 3e-16, and from `signoff sim` of the delay bench at tt, ss and ff, on the transistor schematics. The
old receiver's figures are those of the note on the regulated line and of the delay testbench runs that made
them, and those of the short deck.
