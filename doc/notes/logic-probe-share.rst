Probe bursts above 3 % of the words
===================================

Failure
-------

The plan allows the tracking's probe bursts at most 3 % of the words. With every register at its reset value
(TRACK_INTERVAL 4,096, BURST_WORDS 16, SETTLE_WORDS 40, PROBE_CODES 3), the logic testbench's case of the eight
data phases counted 14,512 probe words among the 196,608 words that the 16 bits delivered over three whole
intervals, 7.38 %. With TRACK_INTERVAL reset to 8,192 it counted 14,480 of 393,216, 3.68 %. The model bench
gives 2.50, 2.37 and 2.67 % at tt, ss and ff at that reset value, over whole runs that hold three events in 3.9
intervals.

Cause
-----

Not analysed. Over one interval each bit spends about 300 words in probe bursts, where 3 % of 8,192 words
allows 245.

Fix
---

None yet. The check share_probe_words stays in the logic testbench and fails, and the model bench prints
probe_share_pct at every corner.

The logic testbench counts a word as a probe word when the model delivers it with probe_active set, against
every word delivered (user, probe and other), from the first probe burst after tracking starts, over three
times TRACK_INTERVAL. Figures come from scripts/logic.py on the model with model/params/tt.params and from
``signoff sim signoff/dq_slice.toml model`` at each corner (Verilator, parameters measured from the transistor
schematics).
