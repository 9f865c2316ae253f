Line regulator with no amplifier headroom
=========================================

Failure
-------

The first regulator for the line let vreg fall from 0.66 to 0.52 V over 3 ns at ss once the clock started,
and to 0.39 V at ff, while the gate of its pass device hardly moved. At code 63 the line then stopped toggling.

Cause
-----

Its error amplifier stacked two input devices over the tail, three devices under a reference of about 0.42 V,
so the pair had no headroom and almost no gain. The loop was left with the pass device alone.

Fix
---

The amplifier now has one input device on each side, twice as wide as the tail and run at a lower current
density than the reference device, so the tail keeps about 0.1 V across it at ss. The pass device has 600
fins and no compensation capacitor, and 5 pF on vreg sets the dominant pole. On a deck with a pulsed load of
0.4 mA, vreg moved by less than 1.5 mV at ff for a 35 mV step of the supply either way and settled within
about 100 ps. At ss it fell by about 7 mV for the step down and was still drifting 4 ns later, because the
pass device has only about 80 mV across it there and the reference follows vreg. That residue is what the
supply-shift row still misses (see the note on the regulated line).

The present regulator feeds its reference from vdd and replaces the 5 pF with 1 pF behind 200 ohm and 0.3 pF
directly on vreg (see the note on the regulator settling). vreg sits at 0.524 V at ss, so the pass device
has about 150 mV across it there.

The figures come from characterisation decks of the regulator with a pulsed current load (transistor
schematics, ngspice), which are not kept in the project.
