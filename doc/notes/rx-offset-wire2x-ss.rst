Offset after trim with doubled wires at the slow corner
=======================================================

Failure
-------

With every wire load doubled at ss, the offset testbench gives 10.4 mV after trim, above the 10 mV that the row
offset_trimmed holds at the nominal load (offset_trimmed_wire2x itself has no limit). The untrimmed worst is
29.9 mV with a sigma of 15.1 mV, the trim covers 2.67 sigma on its smaller side, and 21 decisions were still
between levels when read (decisions_unsettled_as_they_stand). At tt and ff with doubled wires the trimmed worst is
4.4 mV, with no decision unsettled.

The run before the slice copy lost its retime flops and dfe muxes, in the previous clean-clone run, gave 6.6 mV
after trim at the same case, but 62.4 mV before trim, twice the figure of every other case. The change of the
slice copy moved no calibration code at tt, ss, ff or tt with doubled wires, and ss with doubled wires was not
rerun then.

Cause
-----

Not yet found. The rs_latch output at ss with doubled wires falls up to 120 ps after the sampling edge, so the
read at 105.5 ps meets decisions that are still moving, and the read taken again a period later decides them.
Whether the latch's lighter load without the dfe mux moves these late reads has not been checked.

Fix
---

None yet. The case stands in signoff/pending (offset_wire2x_ss).

The figures come from the offset testbench (scripts/offset.py) in the clean-clone runs of ``.ci/run``, on the
transistor schematics.
