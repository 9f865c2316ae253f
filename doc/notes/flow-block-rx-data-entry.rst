Byte slip between the receive pins and the fifo
===============================================

Failure
-------

The first routed run of the hardened bit (dq_bit, 1,938 cells) closed with a worst setup slack of
-69.62 ps at the slow corner in the rx_clk2g group, and -3.31 ps on a second path of the same kind. Every
failing path starts at an ``rx_data`` pin and ends at a fifo entry (``rx.entry``). Timing repair in global
routing went through about 600 iterations without gain and took 364 CPU s, a fifth of the block's run.

Cause
-----

The bit shift within the byte, the byte select of the slip and the write-enable of the entry lie between the
pins and the entry without a register: seven levels of logic after the input buffer. The pins carry an input
delay of 30 % of the 500 ps period, the share that the top needs from its own ports to the macro's pins.

Fix
---

The slipped byte takes a register of its own before the fifo, so the pins reach one register through the
shift and the select, and the entry is written from that register. In the registered engine's RTL, which had
that register, the bit routed with +19.08 ps of rx_clk2g setup slack at slow. The figures come from the flow
(flow/run.sh, run by scripts/flow.py).

The present RTL registers the slipped byte together with its slot, while the write pointer keeps its timing,
so the delivered words and their latency do not change. OpenSTA on the bit's Yosys netlist, buffered before
placement with ideal clocks, gives +94.1 ps from ``rx_data`` against −27.2 ps before. The flow has not been
run again on it.
