Chain with doubled wire loads at ss
===================================

Failure
-------

With every wire load doubled at ss, the chain testbench still reads the 66 bits at
20 mV, but loses 1 of 16 bits at the 10 mV step and 9 of 16 at each of the 5 and 3 mV
steps. The smallest clean overdrive is then the 20 mV step itself (18.2 mV measured).
The failing bits are those decided by the vref_lo samplers, in both directions.

Cause
-----

The strongarm resolves every one of these decisions before its sampler precharges. The
charge-steering output of the vref_lo sampler at the strongarm's firing (out_ref less
out_pad, positive for a 1) already has the wrong sign: a sampled input of -7.2 mV gives
+7.7 mV, and +9.9 mV gives +72 mV, which puts its input-referred offset at trim code 0
near +9 mV. At code 0 the
trim's sign switch leaves the bank's off-state load, most of it wire on the trim nodes,
on out_ref, while the dummy on out_pad carries one wire load, so the imbalance grows with
the wire load. The testbench runs every sampler at trim code 0.

Fix
---

None in the read chain. Calibration trims this offset with the rest of each sampler's
offset, and the trim block is where the zero-code imbalance can be cut. The rows of the
chain are held at the corners with nominal wire load, where every step down to 3 mV
reads clean.

The figures come from testbench/chain_bench.sp at ss with wire = 3e-16 through signoff's
sim command, with the sampler's internal nodes written in a copy of the deck, ngspice on
the transistor schematics.
