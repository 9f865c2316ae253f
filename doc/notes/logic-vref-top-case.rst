Vref window at the top of the ref_dac
=====================================

Failure
-------

The first form of the logic testbench's case for a Vref centre at the top of the scan raised the pad levels of
every bit by 110 to 119 mV, so that the centre of the model's Vref window lay at code 111 (127 − h1), and kept
VREF at its reset value of 68. Every bit then failed training with no delay window, so the Vref scan was never
reached. Preloading VREF at 111 instead was refused with the error bit.

Cause
-----

The first delay scan runs at the preload thresholds, VREF ± h1 (codes 84 and 52). The raised eye's Vref window
at h1 = 16 spans codes 73 to 111 and above, so code 52 lies below it and the first scan sees no open window. The
VREF register takes 20 to 107 only.

Fix
---

The case preloads VREF at 107, where the first scan finds its window at thresholds 123 and 91. Every bit then
trains, the Vref scan reaches code 111 and flags its edge there, and the 16 bits deliver 1,024 words each without
error. The trained Vref lies at the centre of the part of the window below the bound (codes 92 to 95), about
18 codes below the centre of the whole window. The case of the eight data phases keeps VREF at 68 and raises the
levels of bits 8 to 15 only until the top of their Vref window lies at code 108, one code above the bound of the
first logic's scan. There the scans' tops lie at codes 104 to 111, none more than three codes below the model's
window at the trained strobe, and bits 11 and 13 reach the bound and flag it.

Figures come from scripts/logic.py on the model with model/params/tt.params (Verilator).
