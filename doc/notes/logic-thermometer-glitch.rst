Delay thermometer decoded without a register
============================================

Failure
-------

To save flops, the delay code of each bit was held as a 6-bit binary code and decoded to the 63 thermometer
units of dly_therm by gates. A carry in the binary code (31 to 32, for example) changes six flops at once, and
the decode can glitch across several units before it settles, so the delay line could see a code far from
either neighbour for a moment, which is the hazard of design review D6.

Cause
-----

The one-unit-a-time rule was kept on the binary code, not on the wires that reach the delay line.

Fix
---

The thermometer is registered: each unit is a flop loaded from the next code, so exactly one unit changes on
a step and no output can glitch. This costs 63 flops a bit. The logic testbench passes with it (scripts/logic.py
on the model).
