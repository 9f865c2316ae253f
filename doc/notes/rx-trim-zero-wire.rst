Gap between the two zero trim codes with doubled wires
======================================================

Failure
-------

At ff with every wire load doubled, the offset testbench trimmed its worst sampler to 20.7 mV, where tt, ss
and ff with nominal wires stay within 7.2, 7.7 and 8.8 mV. Its trim table (no mismatch) put code +0 16.0 mV
above code -0 at vref_hi and 16.7 mV at vref_lo, where the other steps are 3 to 6 mV, so a sampler whose
offset fell into that gap kept the code below it.

Cause
-----

The cleared bank on the selected output is five capacitors whose floating bottom plates carry their own wire
load and the junctions of their off switches. The single 0.75 fF dummy on the other output matched that load
at the nominal wire load only, so the gap grew with the wires.

Fix
---

The dummy is now a replica of the cleared bank: the same five capacitors, each bottom plate with its own wire
load and an off switch of the same size as the bank's. On the chain deck of scripts/model_params.py at ff with
doubled wires the step from code -0 to code +1 fell from 21.0 mV to 4.4 mV at vref_hi (21.5 to 4.4 mV at
vref_lo), the step from -1 to -0 being 4.0 mV in both. The offset testbench at ff with doubled wires then
trimmed its worst sampler to 5.2 mV, with the largest step of its table 6.3 mV. The five added devices shift
the seeded draw, so its untrimmed offsets are not those of the run before.

The figures come from scripts/offset.py (trim table and calibrated offsets) and from the chain deck, both
ngspice on the transistor schematics at ff with a wire load of 0.3 fF.
