Source levels of the chain testbench
====================================

Failure
-------

The chain testbench sets each bit's source level from the pad's response to two
calibration levels, measured in a short run before the bits. In its first form the
calibration ran from 0 to 400 ps, and the bits meant to lie 20 mV past their thresholds
lay between 5 and 39 mV past them at tt.

Cause
-----

The runs start from rest. rx_term's 1024-fin switch gate starts near VDD and its 2-fin
driver takes about 0.7 ns to pull it down, so during the first calibration the
termination was still turning on and the pad followed 0.54 of the source instead of the
0.60 that it follows later. An initial condition on the gate node did not hold it. The
thresholds also sag by about 4.5 mV in the first 200 ps, while the samplers' reference
capacitors charge from the 2.5 pF decoupling.

Fix
---

The calibration levels are measured from 700 to 1000 ps, and the first bit comes after
1.1 ns. The thresholds that set the levels are measured in the same window, and
scripts/chain.py reads each bit's overdrive from the pad and the selected threshold
over the 10 ps that end 5 ps before its sampling edge. The smallest overdrive at the
20 mV step is now 18.7 mV at tt, 18.3 mV at ss and 18.6 mV at ff. The remaining 1.5 mV
is an offset between the averaged calibration levels and the pad just before a sampling
edge, which leaves every row that the testbench serves on the safe side.

All figures come from testbench/chain_bench.sp through signoff's sim command, ngspice on
the transistor schematics.
