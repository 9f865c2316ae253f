Strongarm load set by the latch state
=====================================

Failure
-------

After the strongarm reset was fixed, the same tt chain deck still showed a dead band.
The chain kept its last decision for inputs from -20 mV to +20 mV about vref and only
followed larger steps.

Cause
-----

In the first rs_latch the set_b and reset_b inputs drove the nmos devices next to the
outputs, with the feedback devices below them. In the held state one input device had
a conducting feedback device under it and a fully formed channel, while the other had
a floating source node, so the two strongarm outputs carried different loads. The
lighter output fell first, and the lighter output was the one that repeated the held
state.

Fix
---

The input devices sit at the foot of each nand stack and the feedback devices next to
the outputs. Each input now sees a formed channel in either state. The deck reads both
polarities of a 10 mV step correctly and the hysteresis measured with a slow ramp is
about 2 mV.

The chain deck (cs_sampler, strongarm and rs_latch, transistor schematics, tt) is not kept in the project; testbench/rx_slice_tb.sp covers the same blocks inside rx_slice.
