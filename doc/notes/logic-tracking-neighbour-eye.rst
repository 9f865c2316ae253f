Tracking settled between two eyes
=================================

Failure
-------

In the first logic, training passed in every case of the logic testbench, but under the temperature ramp and
the 35 mV supply step of its drift case the 16 bits took 591 bit errors in 76,336 user words, and most bits
ended 0.26 to 0.43 UI from the middle of their eye (logic testbench on the model, typical parameter set). The
model bench counted errors on every bit at once just after each probe burst.

Cause
-----

Three faults added up. A delay probe was judged by the self-synchronising PRBS7 checker alone, which cannot
tell one eye from the next, so a probe placed past an edge could pass in the neighbouring eye once the supply
step had moved the strobe by 7 to 12 ps, about the width of the gap between eyes. The edge then moved out
across the gap, and the strobe settled over it. User data restarted after a Vref probe before the reference DAC
had settled back (its time constant is about 28 ns at tt), which explains the errors on all bits at once. The
wide arithmetic ran one bit at a time, so each probe event took about 400 word clocks and the edges lagged the
drift.

Fix
---

A delay probe now also checks every word sampled on its walk out from the middle of the window, so it passes
only when the window reaches it without a gap. User data waits SETTLE_WORDS (40 by default) after any change of
the DAC codes. All 16 bits probe in parallel in a per-bit block. An inside probe that fails moves both edges and
the strobe by PROBE_CODES away from that edge, so the strobe and its window move together. The drift case then
ran 21,504 user words with no error, and every bit ended within 0.15 UI of its eye centre.

Figures come from scripts/logic.py on the model with model/params/tt.params (Verilator).
