Strobe table of the lane's front run
====================================

Failure
-------

The first front run held each delay code for four clock periods and averaged the ck0
edges from one period after each code change. With the final delay line the path from
the clock source to ck0 takes up to 2.7 periods at ss, so those edges had crossed the
line under the previous code. The same run also took the code with the smallest strobe
error over the whole range, which at tt was code 60, a UI above a code that sat just as
close to the eye centre.

Cause
-----

The window started before an edge launched under the new code could reach ck0. The
choice of code ignored that a range longer than one UI meets the eye centre twice.

Fix
---

Each code is now held for six periods and only the edges in its last three periods are
used. The lane takes the lowest code that no neighbour beats and that lies within one
step of the eye centre, which keeps the insertion delay low. The lanes at tt, ss and ff
chose codes 29, 0 and 53 and read without error.

All figures come from the front and lane runs of scripts/lane.py, ngspice on the
transistor schematics.
