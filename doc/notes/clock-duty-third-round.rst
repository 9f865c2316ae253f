ck0 duty error in the third round of units
==========================================

Failure
-------

At ss the duty-cycle error of ck0 moves by about -0.04 ps a code up to code 43 and by
about -0.33 ps a code from code 44, where the third round of units starts, and reaches
-7.9 ps at code 63. With every wire load doubled it reaches -25.8 ps there. The crossed
corners give 1.3 ps at ss and 0 °C and 2.2 ps at ss with the passives at 0.9, and tt, ff and
the crossed ff corners stay within 0.51 ps at every code.

Cause
-----

From code 44 on, a stage carries a third unit on each rail. The unit's nmos switch loads
the rising edge of its rail far more than the falling one, and the steps change at the same
boundary, from about 2.4 to 2.85 ps, so a stage with three units at ss is the likely cause.
It was not isolated further.

Fix
---

The line was rebuilt on a regulated supply with units of 0.5 to 0.8 fF (see the note on the regulated line).
With the switch gate at vdd, above the regulated swing, the plate follows most of the swing, and no stage
carries more than 2.4 fF of units. On the first regulator the worst duty error over every code was 0.57 ps at
tt, 0.54 ps at ss, 0.48 ps at ff and 0.76 ps at ss with every wire load doubled. That regulator was set aside
because the model's block measurement could not follow its settling. On the present one the worst duty error
is 0.48 ps at tt, 0.68 ps at ss, 0.25 ps at ff and 0.84 ps at ss with every wire load doubled.

The figures come from testbench/delay_bench.sp with scripts/delay.py at tt, ss and ff, ngspice on the
transistor schematics.
