Operating point fails with floating unit plates
===============================================

Failure
-------

A line characterisation deck with several lines of switched units failed its operating
point at tt and ff (gmin and source stepping both failed).

Cause
-----

With a unit off, the capacitor plate behind the switch is tied only to the source of an
off transistor and has no dc path.

Fix
---

A 1 Mohm resistor from each plate to ground gives it one. It draws at most 0.4 uA, and
its time constant with the unit is over 1 ns, long against the clock period, so it
does not change the delay. The same deck now converges at every corner.

The failing deck characterised several delay lines on the transistor schematics and is not kept in the project.
