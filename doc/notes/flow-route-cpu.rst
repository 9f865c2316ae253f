Detailed routing cost of the logic
==================================

Failure
-------

The first flow run on a two-bit part of the logic (6,140 cells from synthesis, 7,141 instances placed) took
3,948 CPU s, 3,167 of them in detailed routing, on three cores of a shared machine. That part holds about an
eighth of the whole logic, against a share of 60 CPU minutes for all of it.

Cause
-----

Global routing was not congested (at most 35 % of M2 used), but the first pass of the detailed router left
1,884 violations, most of them end-of-line keep-outs and rechecks on M2 and M3 where the pins of neighbouring
cells meet. Each later pass rips up and reroutes those regions, and every pass costs minutes.

Fix
---

A site of padding beside every cell in global and detailed placement, 40 % utilisation and a placement
density of 0.55 (50 % and 0.6 before) left 1,519 violations after the first pass, and the run took 3,131 CPU s
with 2,608 in detailed routing, 21 % less. It routed with 0 violations both times. This does not close the
gap: the cost per cell stays near 0.5 CPU s, so the whole logic must come down in size, as design review D41
asks, before its flow fits the share. Both runs were made with scripts/flow.py on the same part, the second on a
copy with the rx_clk2g period fault applied. That fault eases the timing of the 8:32 stages, so part of the
drop (timing repair after global routing fell from 362 to 96 CPU s) may come from it rather than from the
placement settings.
