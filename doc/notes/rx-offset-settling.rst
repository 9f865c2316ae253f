Calibration decisions taken before the sampler settled
======================================================

Failure
-------

The first run of the offset testbench at tt flagged a calibration failure at code -31 on both vref_lo
samplers of seed 1, whose untrimmed offsets were +1.6 mV and +27 mV, so code -31 should have read 1. With one
period after every trim change, its trim table put the threshold at code +16 11 mV below code +15, and at ss
the calibration decision at code 0 changed between the second and the third period at that code.

Cause
-----

cal_en drives the 96-fin calibration select of cs_sampler through a minimum-size inverter and takes longer
than the 31 ps between a decision and the next sampling edge to swing, so the first calibration decision still
saw the pad side. A trim capacitor whose bottom plate is let go floats and reaches its steady swing only over
several periods, and at code 0 the sign moves the whole bank from one output to the other, so the first
periods after a carry or a sign change read low.

Fix
---

The testbench waits two periods after every change between calibration and normal sampling, takes each
calibration step's decision in its second period, and holds any step that reads 0 for six periods and takes
the last decision, stepping down from a settled 0 until a code reads 1. The logic takes 64 decisions a step,
so its majority is the settled decision. The trim table waits one period for each trim bit that changes.

Open
----

The decisions were read 105 ps after the sampling edge, 20 ps before the same phase's next one (now 105.5 ps
and 19.5 ps, on a corner of the bench clock, as described in the note on the CPU time of the offset
testbench). A decision that was not at a logic level then used to be taken as it stands
(decisions_read_unsettled: 0 of 3,924 at tt, 108 of 3,900 at ss), and at ss with doubled wires that stopped
the testbench. Such a read is now taken again a period later with the input held, as described in the note on
reading the RS latch too early with doubled wires.

The figures come from scripts/offset.py at tt and ss, ngspice on the transistor schematics. cal_en is static
in operation, so its slow edge is left as it is.
