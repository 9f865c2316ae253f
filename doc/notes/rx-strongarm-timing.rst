Strongarm fired before the sampler output developed
===================================================

Failure
-------

The first chain deck at tt clocked the strongarm with one inverter from the opposite
clock, so it fired within a few picoseconds of the sampling edge. The charge-steering
outputs were then still within a few millivolts of vdd, the decision was set by the
strongarm itself, and a pad 20 mV below vref read as a 1.

Fix
---

The strongarm clock of each phase comes from three inverters after the opposite clock,
the middle one lightly loaded. In the rx_slice testbench it rises 26 ps after the
sampling edge at tt, 36 ps at ss and 20 ps at ff, when the sampler gain is near 2, and
the strongarm still reaches half swing about 6 ps before the sampler precharges at ss.

The timing figures come from testbench/rx_slice_tb.sp, ngspice on the transistor schematics.
