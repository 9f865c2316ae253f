Probe events too long for the bench's tracking interval
=======================================================

Failure
-------

The first version of the single engine set every probe code of every bit in a walk of 16 word clocks, four
walks to each edge of a delay event, and measured TRACK_INTERVAL from the end of one event as before. The
logic testbench's skew case, which tracks at an interval of 16 words, then delivered 1,200 user words in
the 1,500 words before the drift and 3,008 in the 3,500 words of drift, against the 2,400 and 5,600 that the
bench asks for, although both counted 0 errors.

Cause
-----

A delay event took about 235 words, of which 144 were walks, and the walk that updates the windows after an
event takes 16 words where the old per-bit arithmetic took about 100, so the interval of 16 words left the bus
to user data for only about 6 % of the time.

Fix
---

Each bit keeps its probe edge in a register of its own and steps from it to the inside and the outside probe on
a broadcast command, keeping both results, so a delay event needs three walks instead of nine and takes about
150 words at BURST_WORDS 8. TRACK_INTERVAL now counts from the start of one event to the start of the next,
as its register defines, and the bench tracks at 512 words, so that an event on a line with more codes per UI
still leaves the bus to user data most of the time. The skew case then delivered 13,872 and 31,376 user words
with 0 errors.

Figures come from scripts/logic.py on the model with model/params/tt.params (Verilator).
