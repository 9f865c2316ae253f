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

The window that the engine measures is not the window of the bench's reference eye. The reference is the
noiseless eye over 1,016 bits with the two crosstalk neighbours at one fixed PRBS7 alignment to the bit. The
model's neighbours run their PRBS7 at every UI, while the DRAM's PRBS7 on the bit advances only in PRBS words,
so each scan sees the neighbours at another alignment, which holds for the whole scan because the pattern stays
PRBS7 between its bursts. The window edges that a scan finds then differ from the reference by more than a
step at one side: in the ``slow`` case bit 1 passed codes 25 to 47 (62 ps with the half steps at either end)
where the reference eye is 54.4 ps wide, and in the ``fast`` case the misses have windows whose middle in time
lies 2.7 to 3.6 ps after the reference centre.

A recentre scan with eight times BURST_WORDS at every code (32 words in the bench) was tried. It moved the
edges, but not toward the reference: of the 48 checks it fixed four (slow bit 0, fast bits 7, 11 and 14) and
broke three that passed (slow bits 1 and 15, narrow bit 7), with the worst at 6.81 ps against 2.79 ps. It was
not kept.

Fix
---

None yet. The checks stay in the bench and fail. A centre placed in time rather than in codes needs the line's
step at each code, which the engine does not hold, and a window that does not depend on the neighbours'
alignment needs each edge confirmed over scans at several alignments, with the reference eye taken over every
alignment as well.

The centre is taken from the model's eye without noise: the extremes of the sampled voltage over 1,016 bits of
PRBS7 on the bit and its neighbours, at 256 offsets a UI, conditioned on the bit before, and tested against the
thresholds with the sampler's sensitivity (1 mV). A margin of 3 to 12 mV instead moves that centre by less than
0.5 ps. The trained edges are printed with each bit's distance from the centre. Figures come from
``scripts/logic.py`` on the model with model/params/tt.params (Verilator), and the split between the two effects
from the parameter set's strobe table applied to the printed edges.
