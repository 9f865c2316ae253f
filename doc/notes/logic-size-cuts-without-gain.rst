Size cuts without gain
======================

Failure
-------

Two rewrites that should have made the logic smaller left the quick Yosys count where it was. The register
block's time-out registers, indexed from 1 so that the address offset needed an adder on the write and the
read side, were indexed from 0 instead, and the block went from 721 cells to 730. The engine's idle-gap step,
which turned the selected trim from sign and magnitude into a signed value, added or took away one and turned
the result back, was given a step that stays in sign and magnitude, with the calibration's global codes
turned once. The engine went from 7,095 cells to 7,135.

Cause
-----

ABC maps both forms of each to about the same cells, and its result moves by about 50 cells from one form of
the same logic to another. A scratch copy of the engine without the 16-way multiplexers of the ones counts,
which removes logic outright, mapped to 7,150 cells against 7,095 with them. Cuts below about 100 cells
cannot be told from that spread in this count.

Fix
---

Neither rewrite was kept. A cut is kept only when it takes off more than the spread, or when it narrows what
crosses from the hardened bits to the top, whose constant bits the flow cannot remove.

Figures come from the quick Yosys run (read_slang, synth, dfflibmap and abc on the RVT SS Liberty) of each
module as its own top.
