Output resistance of ref_dac at the lowest tap
==============================================

Failure
-------

With 2-fin leaf switches and 4-fin switches above them, the path from the
0.45*VDD tap to vref_hi measured 75 kohm in the ref_dac testbench at ss. Kick-back
that always has the same sign draws up to 32 nA from an output (2 fC a decision,
two samplers at 8 GHz each), which would hold vref_hi 2.4 mV, or 0.9 LSB, below
its tap.

Fix
---

The leaf switches are 4 fins and the six levels above them 8 fins. The device
count stays at 536 and the path falls to 39 kohm at ss, or 1.25 mV in the same
case. Near 0.7*VDD (code 64) the output resistance is 18.7 kohm at ss. The
off-switch leakage grows with width as the on resistance falls, so the leakage
error is unchanged, and the DNL at ss went from 0.032 to 0.035 LSB.

The samplers of rx_slice turn out to draw much less than the 32 nA assumed.
With two of them and their strongarms on vref_hi at code 80, the net charge per
clock period stays within ±0.3 fC and changes sign with the data.

The resistances come from testbench/ref_dac_tb.sp at ss on the transistor schematic. The kick-back figure comes from a deck of ref_dac with two cs_sampler and strongarm instances, transistor schematics, which is not kept in the project.
