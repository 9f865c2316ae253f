Operating point of the dynamic flops
====================================

Failure
-------

testbench/demux_tb.sp stopped before its first time point at some corners, with
"Timestep too small; initial timepoint" and every node at nan. Which corners failed
changed with the level the clocks start at and with trivial changes to the deck,
such as giving one divider its own supply source.

Cause
-----

The divider and demux flops are dynamic. Whichever level a clock starts at, some of
their nodes have no path to a supply, and the ring of four 4 GHz flops can hold
several patterns, so the circuit has no unique DC solution. The model returned nan
during the Newton iterations, and gmin and source stepping failed from there.
Source stepping alone (``noopiter`` with ``gminsteps=0``) also fails at ss.

Fix
---

A keeper was added on the node that drives each flop output. It keeps the outputs
static and full swing while a clock is stopped, which is the normal state in reset,
but it does not make the operating point reliable. The testbench therefore starts
the transient from zero (uic) and lets the reset set the state. A deck that contains
clk_div or demux_2to8, the lane included, must do the same or give these nodes
initial conditions.

The failures were seen in testbench/demux_tb.sp on the transistor schematics.
