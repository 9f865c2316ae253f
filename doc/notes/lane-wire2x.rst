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
