Training at 18 Gb/s at the slow corner
======================================

Failure
-------

The model bench's stretch run at 18 Gb/s at ss ended with train_fail_18g = 1 after 21,150 training words, so
errors_18g and bits_18g were not printed there. At tt and ff the same run trained and tracked 9.55e6 and 9.48e6
bits without error, with a strobe margin of 0.102 UI. At 16 Gb/s every corner trained and tracked without error
(strobe margin 0.164, 0.148 and 0.211 UI at tt, ss and ff). The clean-clone run on the unregulated line failed
its 18 Gb/s training at ss in the same way.

Cause
-----

The first logic took a window only with 63 units (6.3 ps, fixed in time) from both of its edges, and its Vref
scan stopped at code 107, where vref_hi already sits at ss at 16 Gb/s (design review D39).

Fix
---

The single training engine takes its margin as a fraction of the UI, takes the widest window with a flag where
none has it, and scans Vref from h1 to 127 − h1. The 18 Gb/s run then trains at every corner and delivers
16.0e6 bits at ss without error (errors_18g 0, bits_18g 16,021,504). Its shadow samplers find an input within
the sampler's sensitivity at the strobe itself there (strobe_margin_18g_ui −0.008), against 0.039 and 0.055 UI
at tt and ff.

The bench now makes a run that fails its training go on with the codes that training left and prints the bits
it delivered and their errors, with train_fail_18g = 1, so a stretch row is never left unmeasured.

The figures come from ``signoff sim signoff/dq_slice.toml model`` at each corner, the real-number model on
parameters measured from the transistor schematics.
