Gap between the two zero trim codes
===================================

Failure
-------

The trim was first only a magnitude bank on one node that the sign switches tied to
out_pad or out_ref. With the present sizes and no dummy, a ramp of the pad through the
threshold with a chain deck of cs_sampler, strongarm and rs_latch at tt put the
threshold 38 mV below vref at code 0 and 45 mV above it at code +0, so no code could
trim an offset inside that gap.

Cause
-----

A magnitude capacitor that is switched off still loads its node. Its floating bottom
plate carries wire and junction capacitance, and the off switch clamps it near vss once
the falling output pushes it below ground. With all five bits off the bank therefore
left a large share of a femtofarad on whichever output the sign selected.

Fix
---

A dummy node of 0.75 fF is tied to the opposite output by a second pair of switches of
the same size. Codes 0 and +0 are now 2 to 3 mV apart and in order at tt, ss and ff.
The magnitude capacitors are sized so that each bit adds its binary share once its own
off-state load is taken away, which keeps the steps at the major carries (7 to 8, 15 to
16) near one LSB.

The ramps were run on a chain deck of transistor schematics that is not kept in the project.
