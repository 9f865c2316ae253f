Reference droop at the start of the lane
========================================

Failure
-------

Once the lane started from rest, the thresholds that the samplers saw during the read
sat about 6 mV under their DAC taps at tt (540.1 mV against 546.5 mV for hi code 84).

Cause
-----

The samplers' reference-side capacitors start at zero and charge from vref_hi and
vref_lo in the first clock periods. That charge comes out of the 2.5 pF decoupling,
which the DAC refills through about 20 kohm over about 100 ns, far longer than the lane.
In steady operation the reference sits at its tap.

Fix
---

The lane also gives the reference side of each sampler its DC value at the start. The
droop fell to 2 to 4 mV (542.3 mV against 546.5 mV at tt), which the lane reports as
vref_hi_mv and vref_lo_mv. The rest comes from nodes that still start at zero.

All figures come from the lane runs of scripts/lane.py at tt, ngspice on the transistor
schematics.
