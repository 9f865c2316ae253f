Trim range of the charge-steering sampler
=========================================

Failure
-------

The first sampler trimmed only -14 mV to +16 mV at tt, measured by ramping the pad
through the threshold at codes -31 and +31 with the chain deck of cs_sampler,
strongarm and rs_latch. Ten mismatch seeds of 12 mV sigma on every device gave an
untrimmed offset of about 15 mV sigma, so the range had to exceed +-50 mV.

Cause
-----

A load capacitor turns the common-mode fall of the outputs into a differential, so its
input-referred effect is the common-mode fall at the firing instant divided by the
gain, times its share of the output capacitance. With the strongarm firing 13 ps after
the sampling edge the common-mode fall was small, and the 4-fin sign switch kept the
larger capacitors from following the output.

Fix
---

The strongarm fires later (see the note on its timing), the sign switches have 16 fins,
c_d is 1.5 fF, c_t is 10 fF, the cross-coupled pair has 2 fins, and the bank totals
16.7 fF. The same ramps give -66/+67 mV at tt and 0.7*vdd, -70/+57 mV at ss and
0.6*vdd, and -68/+83 mV at ff and 0.8*vdd. The response compresses at large codes, so
the steps are largest near zero, 6 to 9 mV, and calibration that picks the nearer of
the two codes around the flip leaves at most 4.5 mV.

The ramps and the ten mismatch seeds were run on a chain deck of transistor schematics that is not kept in the project. The offset testbench that the specification asks for is not built yet.
