Top power grid blocked by the hardened bit's upper layers
=========================================================

Failure
-------

The first top run with the bits in two rows stopped in the power grid step with PDN-0006 (``VDD on M5 is
blocked by obstructions on M6, M7 for lane[0].slice``). The same top grid had connected to the bits of the
4 x 4 array.

Cause
-----

The reshaped block (24.3 um by 32.4 um, its pins on two edges) routed 44 um of wire on M7. Its abstract then
obstructs M5 to M7 over the whole block, so the top's M6 straps can place no via onto the block's M5 power
pins. The earlier block had used no wire above M5 and its abstract obstructed nothing above it.

Fix
---

The block routes on M2 to M5 only (MAX_ROUTING_LAYER = M5). Its abstract leaves M6 and M7 free, the top's
straps reach the block's power pins, and the top's wires can cross the bits on M6 and M7. Figures come from
the flow (flow/run.sh, run by scripts/flow.py into build/r1).
