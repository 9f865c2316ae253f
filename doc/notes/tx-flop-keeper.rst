Operating point of the serialiser flop
======================================

Failure
-------

The first write-path testbench (testbench/tx_tb.sp, tt) stopped before its first time
point. ngspice reported "Timestep too small; initial timepoint", and every node of the
serialiser was nan in the failed operating point.

Cause
-----

ser_flop is a true single-phase clock flop. While its clock is low, the output stage
node qb is driven by neither the precharged pmos nor the clocked nmos stack, so it
floats. With c2 low at time zero, all eight word flops had a floating qb, which settled
near 0.42 V in a flop on its own and left each output buffer half on. Eight such buffers
feeding the muxes gave the solver no stable point. The same node would also drift while
tx_div holds c2 low in reset.

Fix
---

A keeper of one fin per device, driven from q, holds qb while the clock is low or
stopped. The output stage (three fins in each branch) overrides it on every rising
edge. The flop grew from 11 to 13 devices and ser_8to2 from 202 to 226. The operating
point now converges at tt and ff directly and at ss through source stepping, and the
write path carries every bit of the testbench without error at tt, ss and ff.

The failure and the fix were seen in testbench/tx_tb.sp on the transistor schematics.
