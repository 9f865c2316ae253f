Register read select through the hardened bit
=============================================

Failure
-------

The first constraints of the hardened bit (dq_bit) gave every word-clock input 70 % of the word period as
input delay and every output 70 % as output delay, so that the block would keep its pins close to its
registers. Timing repair in its floorplan step then reported a worst setup slack of -1,081 ps on ``value``,
and no repair could close it.

Cause
-----

``field`` selects ``value`` and ``trim_select`` selects ``trim_selected`` through the block without a
register. A path from input to output carries both budgets, 2,800 ps against a period of 2,000 ps.

Fix
---

The two select inputs and the two outputs that they drive have their own split, 40 % of the period at the
input and 30 % at the output, which leaves the block 600 ps for the mux and the top 1,400 ps for the address
decode and the engine's read mux. The next run of the block reported no violation on these ports after
floorplan (flow/run.sh).
