Lane with doubled wire loads at ss
==================================

Failure
-------

The lane at ss with every wire load doubled (wire 3e-16) stops in its block measurement,
because the two-code clock run finds too few ck0 edges at code 63. In that run (signoff sim
lane at ss, wire 3e-16, schematic, the restructured delay line of 04:31) ck_in, t0 and t10
still swing from rail to rail at code 63, but t21 swings only from 0 to 84 mV and ck0 gives
one edge after the code change instead of nine. The doubled-wire eye is therefore not
measured, at this corner or by the model.

Fix
---

None in the lane. The delay line itself must toggle at code 63 with doubled wire loads at
ss, and its redesign belongs to the clock path. The block measurement now reads the stage
nets and the stages that each unit loads from delay_line in the corner's netlist, units on
more than one stage included, so a line with other stages or another mapping of units to
stages needs no change in scripts/model_params.py.

The delay line is now the regulated one (see the notes on the duty gain of the unregulated line and on the
regulated line). Fed through the clock channel at ss with wire 3e-16, ck0 toggles at code 63. The block
measurement then stopped with "too few ck0 edges at code 0 or code 63" in its two-code run. Code 63 reaches
ck0 about 765 ps after the source edge there, so the falling edge of the last cycle launched a period after
the switch arrived after the run's end, and fewer than two cycles were left at code 63.

Ending the two-code runs ten clock periods after the switch instead of nine let the measurement complete
(strobe range 178.9 ps, largest step 3.85 ps), but lengthened the three runs by a period each. The held strobe
at code 63 is now taken from the cycles launched after the switch rather than a period after it, the first of
them still left out, so the runs keep their nine periods. In the runs of ten periods the strobe at code 63
moved by at most 0.6 ps from the first cycle launched after the switch on, at any corner, and the stepped run
checks the held value to 1 ps.

On the regulated line the lane at ss with wire 3e-16 completes: delay code 12, DAC codes 97/65, 0 errors in
130 read and 48 write bits, a conditioned pad eye of 179.4 mV and 0.828 UI (179.5 mV and 0.828 UI at the
nominal wire load in the same run).

The figures come from scripts/model_params.py at ss with wire 3e-16, run by hand, and from ``signoff sim ... lane
--corner ss`` (which runs the doubled-wire rows at ss as well), both on the transistor schematics.

