Clock-tree leaf buffers between the hardened bits
=================================================

Failure
-------

The first top runs with the 16 hardened bits stopped in the clock tree step: detailed placement could not
place two leaf buffers of the word clock (``clkbuf_leaf_0_word_clk`` and ``clkbuf_leaf_5_word_clk``, DPL-0036).
It failed the same way at 65 % and at 50 % core utilisation.

Cause
-----

The blocks stood 4 um apart, exactly their two halos of 2 um, so no row lay between neighbouring blocks. The
tree builder places a leaf buffer at the middle of the clock pins that it drives, which for pins of two
neighbouring blocks falls in that gap (one buffer at 130.0, 37.3 um, between lane 2 and lane 6). The nearest
row lay farther than the legaliser's reach of 500 sites and 100 rows.

Fix
---

The array leaves 8 um of rows between neighbouring blocks and between the blocks and the core edge, beside the
halos, and the top's core utilisation is 45 %. The next run passed the clock tree step and global routing.
The figures come from the flow (flow/run.sh, run by scripts/flow.py) on the registered engine's RTL
(doc/notes/logic-registered-engine.rst).
