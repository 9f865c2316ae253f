Operating point of the dynamic flops
====================================

The divider and demux flops are dynamic. Whichever level the clock starts at,
some of their nodes have no path to a supply, and the ring of four 4 GHz flops
can hold several patterns, so the circuit has no unique DC solution. The
operating point of testbench/demux_tb.sp failed at some corners, with the model
returning NaN during the Newton iterations; gmin and source stepping failed
too. The outcome changed with the clock's starting level and with trivial
changes to the deck.

Keepers were added on the node that drives each flop output. They make the
outputs static while a clock is stopped, which is the normal state in reset,
but they do not make the operating point reliable. The testbench therefore
starts the transient from zero with uic and lets the reset set the state. Any
deck that contains clk_div or demux_2to8, the lane included, must do the same
or give these nodes initial conditions.
