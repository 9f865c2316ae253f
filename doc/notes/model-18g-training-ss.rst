Training at 18 Gb/s at the slow corner
======================================

Failure
-------

The model bench's stretch run at 18 Gb/s at ss ends with train_fail_18g = 1 after 21,150 training words, so
errors_18g and bits_18g are not printed there. At tt and ff the same run trains and tracks 9.55e6 and 9.48e6 bits
without error, with a strobe margin of 0.102 UI. At 16 Gb/s every corner trains and tracks without error (strobe
margin 0.164, 0.148 and 0.211 UI at tt, ss and ff). The clean-clone run on the unregulated line failed its
18 Gb/s training at ss in the same way.

Cause
-----

Not yet analysed.

Fix
---

None yet. The case stands in signoff/pending (model_18g_ss).

The figures come from ``signoff sim signoff/dq_slice.toml model --corner tt,ss,ff``, the real-number model on
parameters measured from the transistor schematics.
