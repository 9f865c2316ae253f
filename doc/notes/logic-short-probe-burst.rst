Shorter bursts lose the model bench's strobe margin
===================================================

Failure
-------

To bring the probe bursts under 3 % of the words, BURST_WORDS was reset to 8 instead of 16, together with an
earlier rise of ``probe_active`` and a step back to the inside probe after each outside probe. The logic
testbench's ``phases`` case then counted 2.92 % and passed every check, but the model bench
(``signoff sim signoff/dq_slice.toml model --corner tt``) found the strobe at worst 4.4 ps (0.070 UI) inside the
error-free window against the 0.1 UI that it asks, and 5 errors at 18 Gb/s. The RTL before the change gave
0.148 UI and 0 errors in the same bench.

Cause
-----

The model bench ramps 100 °C over 32,000 words, so its eye moves about 2.8 delay steps between two delay
events. A delay event moves the strobe one code toward the window's middle, or PROBE_CODES at once when an
inside probe fails. An inside probe of 8 words (256 bits) fails later on a moving edge than one of 16, so the
strobe lags the eye, and the worst margin fell on the right edge of bit 1 just before the last event. The
other two changes alone, with BURST_WORDS at 16, gave 0.117 UI in the tracking bench built from that RTL on the
same parameter set.

Fix
---

BURST_WORDS stays at 16, and the probe share was cut in the event's walks and strobe travel instead
(doc/notes/logic-probe-share.rst). Figures come from the model bench at tt and from its tracking binary built
from copies of the RTL, on the parameter set that the bench measured from the transistor schematics.
