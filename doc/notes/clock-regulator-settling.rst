Line regulator settling after start-up and code changes
=======================================================

Failure
-------

The block measurement could not follow the first regulated line. At tt the strobe of code 0 read 492.11 ps
in the stepped run and 493.73 ps held, and at ss the two-code run found too few ck0 edges. On a short deck of
the clock channel and the clock path at tt, code 0, vreg of that regulator rose to 0.69 V within 0.5 ns of the
supply ramp, stayed there for about 1 ns and then fell to 0.52 V over the next 3 ns, with ripple of a few
millivolts still at 5 ns.

Cause
-----

The reference was fed from vreg through 15 kohm with 100 fF on it, so ref lagged vreg by about 1.5 ns and the
amplifier's tail, biased from ref, had no current while vreg rose. The start-up device let the pass device pull
vreg up to the supply, and with no device to pull it down, vreg could only come back as fast as the line
discharged 5 pF. Once running, the loop had little gain (the amplifier gives about 1.5 with 20 nm devices), so
a step of the line's current from code 0 to code 63 moved vreg by about 42 mV and it settled with a time
constant of about 0.4 ns.

Fix
---

The reference is fed from vdd, so ref and the amplifier's tail are up within the supply ramp and the loop
controls vreg from the start. The loop is compensated by a zero: 1 pF in series with 200 ohm sets the dominant
pole, and 0.3 pF directly on vreg takes the edge current. A line load step then settles within two clock
periods, and vreg is within 0.5 mV of its final value four clock periods after the clock starts at ss. The
reference no longer depends on vreg, which also removes the slow mode that the loop through ref gave.

Each attempt was run on a deck of the regulator alone at ss, with an edge current of 0.5 mA that starts at
0.35 ns after a 50 ps supply ramp, steps to 1.1 mA at 3 ns and sees the supply 35 mV low from 6 to 8 ns.
Settling is counted in clock periods until the mean of vreg over a period stays within 0.5 mV:

========================================================  ========  ========  ========  ==========
Regulator                                                 start     load      load      supply
                                                          (per.)    step      step      -35 mV
                                                                    (per.)    (mV)      (mV)
========================================================  ========  ========  ========  ==========
ref from vreg, 10 fF on ref, tail 16 fins                 17        12        -41.7     -4.0
the same with 2 pF in place of 5 pF                       10        10        -42.6     -3.9
the same with a tail of 32 fins                           11        9         -24.9     -33.7
ref from vdd, 5 pF                                        19        21        -5.6      -15.4
ref from vdd, 2 pF                                        20        15        -7.3      -14.6
ref from vdd, 5 pF behind 10, 20, 40, 80 ohm, 0.3 pF      17 to 11  12 to 2   -7.0      -14.6
ref from vdd, 1 pF behind 200 ohm, 0.3 pF (kept)          4         2         -7.1      -14.5
the kept regulator without its start-up device            7         2         -7.1      -14.6
ref from vreg, 1 pF behind 100 to 400 ohm, 0.3 pF         19        10        -41.4     -3.9
========================================================  ========  ========  ========  ==========

With ref from vdd and no zero, the loop has more gain and rings at about 0.8 GHz. A zero with 5 pF left a slow
tail, the charging of the 5 pF through the resistor. The 32-fin tail ran the amplifier off balance (vreg 0.648 V
at no load at ss) and was not taken further. The kept regulator gives 0.520, 0.524 and 0.516 V at tt, ss and ff
with 0.55 mA, 3 to 6 mV less at 1.1 mA, and passes about 40 % of a supply step to vreg, against about 11 % for
the reference fed from vreg. The supply-shift row is still missed (see the note on the regulated line).

The block measurement now also waits for the line. In the two-code run the held strobe at code 0 is taken from
the first cycle after which the delay from ck_in to ck0 stays within 0.5 ps, and the stepped run puts code 0
on that cycle or later. At code 63 the run leaves a single cycle at ss, too few to judge a spread, so the held
value there is checked only against the stepped run, to 1 ps as before. A first version that asked for two
steady cycles at code 63 stopped at ss for that reason. A second version judged the delay from the source to
ck0, which takes in the clock channel's own settling. At ss with the supply 35 mV low its two held cycles
differed by 0.51 ps, 0.38 ps of it at ck_in, so that run stopped. The channel's settling is already held to
0.5 ps at ck_in. On every run of the present line the strobe at code 0 held steady from the first cycle that
the measurement takes, so the stepped run still starts on the fourth cycle.

The figures come from decks of the regulator alone with an edge-current load, and from short decks of the clock
source, clock channel, clk_rx, delay_line and clk_buf (ngspice, transistor schematics), which are not kept in the
project. The figures of the last paragraph come from scripts/model_params.py run by hand at tt, ss, ff and ss
with wire 3e-16, on the transistor schematics.
