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

Two effects add, and neither is noise that a longer count removes.

The delay line is not linear across a window. Its step grows from about 1.9 ps below code 22 to about 2.2 ps
above code 25 at the parameter set's scale, so the middle code of a window that spans code 22 lies up to
2.9 ps before the window's middle in time. In the ``narrow`` case this alone puts bits 8 and 9 (windows 10 to
35 and 11 to 34) 2.85 and 2.68 ps early, and in the ``fast`` case every bit's middle code is 1.07 to 2.10 ps
early. The engine knows only the codes per UI and cannot see the step change inside a window.

The window that the engine measures is not the window of the bench's reference eye either. In the ``slow``
case bit 0 passed codes 28 to 48, 391.6 to 445.8 ps after the launch of its bit, where the reference eye spans
385.2 to 440.7 ps, and bit 1 passed codes 25 to 47 (383.7 to 443.1 ps) where the reference spans 386.0 to
440.4 ps. Noise cannot explain a window that reaches past the noiseless eye, and the crosstalk neighbours'
alignment cannot either: the neighbours' PRBS7 runs at every UI while the bit's advances only in PRBS words, so
each scan sees another alignment, but the reference eye taken at 15 other alignments moved its centre by at most
1.2 ps. The rest of the difference was not analysed.

A recentre scan with eight times BURST_WORDS at every code (32 words in the bench) was tried. It moved the
edges, but not toward the reference: of the 48 checks it fixed four (slow bit 0, fast bits 7, 11 and 14) and
broke three that passed (slow bits 1 and 15, narrow bit 7), with the worst at 6.81 ps against 2.79 ps. It was
not kept.

Fix
---

None yet. The checks stay in the bench and fail. A centre placed in time rather than in codes needs the line's
step at each code, which the engine does not hold. Correcting the nonlinearity alone would not be enough: in
the ``fast`` case it offsets the second effect, and the middle in time of the trained window lies more than a
step from the reference centre on 8 of the 16 bits.

The centre is taken from the model's eye without noise: the extremes of the sampled voltage over 1,016 bits of
PRBS7 on the bit and its neighbours, at 256 offsets a UI, conditioned on the bit before, and tested against the
thresholds with the sampler's sensitivity (1 mV). A margin of 3 to 12 mV instead moves that centre by less than
0.5 ps. The trained edges are printed with each bit's distance from the centre. Figures come from
``scripts/logic.py`` on the model with model/params/tt.params (Verilator), the split between the two effects
from the parameter set's strobe table applied to the printed edges, and the other alignments from a bench copy
that advanced the neighbours' PRBS7 before its eye scan.
