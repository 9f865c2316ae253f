Model parameters refused on the measured trim
=============================================

Failure
-------

The first block measurement for the real-number model wrote no parameter file at any corner. Its writer
refused the trim table because the threshold shift fell between codes 3 and 4, 11 and 12, 19 and 20 and 27 and
28 of either sign, by 0.8 to 3.1 mV at 0.7·VDD and tt. Without a parameter file neither the model bench nor
the lane could run.

Cause
-----

The writer and the model's reader required the shift to rise at every code. The reversals are real: they sit
where bit 2 turns on as bits 0 and 1 turn off, and bit 2 is weaker than bits 0 and 1 together (design review
D25). A rerun with three settling cycles per code gave the same reversal between codes 3 and 4.

Fix
---

The model now carries the trim as measured, and both the writer and the reader require only that the shift
rises by at least 20 mV from code -31 to code +31 at every common-mode voltage. The measurement prints the
number of reversals and the largest one (8 and 3.05 mV at tt), so the logic's calibration meets them on the
model as it would on silicon. The circuit fix in cs_sampler is still open and listed in signoff/pending.

Figures come from scripts/model_params.py at tt (ngspice on the transistor schematics of cs_sampler and
strongarm).
