Switched unit slows one clock edge
==================================

Failure
-------

A six-stage characterisation deck with units on one node showed that a unit made of
an nmos switch from the node to a grounded capacitor slowed the rising edge of its
node three times as much as the falling edge (1.42 ps against 0.45 ps for a 0.25 fF
unit at tt). With one unit per code on alternating nodes, the steps alternated large
and small and the duty cycle of ck0 moved with the code.

Cause
-----

The nmos switch passes the low part of the swing only, up to about one threshold below
VDD. The capacitor follows a rising node from ground, but a falling node drags it down
only over the last few hundred millivolts.

Fix
---

Each code now switches one unit on each rail at the same stage. One unit slows the
rising edge of the true rail, the other the rising edge of the complement rail, which
is the falling edge of the clock, so both clock edges move by the same step. A switch
on the ground side of the capacitor loads both edges alike, but when off it leaves the
capacitor in series with about 0.17 fF of wire and overlap on the node, which almost
doubled the stage delay at code 0, so it was not used.

The figures come from a six-stage characterisation deck of transistor schematics at tt, which is not kept in the project.
