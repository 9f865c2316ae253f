Gray pointer bound lost to a register merge
===========================================

Failure
-------

The constraints first picked the fifo's Gray write pointer by its register name (``write_gray``) and gave it
one rx_clk2g period to the word clock, and every other register of the bit one word clock. On the two-bit
part this held, but in a synthesis of the single-engine logic only bit 0 of each pointer kept that name, so
bit 1 of the pointer would have been timed against the looser bound of the fifo entries.

Cause
-----

Bit 1 of a two-bit Gray count equals bit 1 of the binary count that it is made from, and Yosys merges equal
registers. Which of the two names survives differs between the two versions of the RTL (``write_gray[1]`` in
the first, ``write_bin[1]`` in the second).

Fix
---

The pointer path is now marked by its end, the first synchroniser flop (``write_gray_meta``), which nothing can
merge with. The constraints stop with an error unless they find two such flops for every bit. Both versions of
the RTL read the constraints without error (OpenROAD on the synthesised netlists, before placement).
