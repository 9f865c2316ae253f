Raised delay scan too low to leave two like edges
=================================================

Failure
-------

With the thresholds raised by 12 DAC codes (33 mV) for the second delay scan, bit 1 of the logic testbench's
training case (data phase 7.8 ps, fast corner's step size, 40.5 codes per UI) still found no two like edges.
Its first scan held a window from code 38 on and a right edge at code 30, and the raised scan left the same
pattern, so the bit failed with no codes per UI while the other 15 bits trained. With 16 codes (44 mV) it still
failed, with 20, 24 and 31 codes every bit trained.

Cause
-----

A pair of like edges appears in 64 codes (1.58 UI at this step size) only once the window is narrow enough that
either its left edge lies at or below 0.58 UI or the left edge before it has moved above code 0. Bit 1 needed
its window narrowed by about 0.08 UI on each side, and 33 mV at the top of the eye narrows it by less.

Fix
---

SCAN_RAISE resets to 24 codes (66 mV), the middle of the range that trained every bit, and the register keeps
its 1..31 range so that a part with a smaller eye can lower it. The training case then passed with 79 checks
and three bits (0, 1 and 2) taking their codes per UI from the raised scan.

Figures come from the logic testbench on the model with model/params/tt.params (Verilator), built with a bench
copy that wrote SCAN_RAISE before training.
