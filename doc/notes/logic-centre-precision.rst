Strobe more than a delay step from the eye's centre
===================================================

Failure
-------

The logic testbench's cases for a delay line 20 % slower and 20 % faster per code than the parameter set, and
for a margin that no window can give, check that every bit trains with its strobe within one delay step of the
centre of the model's own eye at the bit's trained thresholds and trims. On the single engine 2, 4 and 3 of the
16 bits missed it. The worst were 3.53 ps from the centre against a step of 2.88 ps (slower line, bit 10),
1.99 against 1.56 ps (faster line, bit 7) and 4.97 against 1.84 ps (no margin, bit 9). Every bit trained and
delivered 1,024 words without error.

Cause
-----

Not analysed. In the slower line's case the 16 bits sit within 1 ps of the same data phase, yet they trained
to codes 35 to 38 and their strobes lie from 2.49 ps before to 3.53 ps after the centre. The spread therefore
comes from the window edges that each bit measures through its noise, not from the eye, which is the same for
every bit to within 1.5 ps at each edge.

Fix
---

None yet. The checks stay in the bench and fail.

The centre is taken from the model's eye without noise: the extremes of the sampled voltage over 1,016 bits of
PRBS7 on the bit and its neighbours, at 256 offsets a UI, conditioned on the bit before, and tested against the
thresholds with the sampler's sensitivity (1 mV). A margin of 3 to 12 mV instead moves that centre by less than
0.5 ps. Figures come from scripts/logic.py on the model with model/params/tt.params (Verilator).
