ck0 duty error from the level changes of the regulated line
===========================================================

Failure
-------

The first line on the regulated supply gave ck0 a duty-cycle error of +12.3 ps at ff and +7.3 ps at ss at
code 0, and +34 ps at ff at code 63.

Cause
-----

The clock enters the line at full swing and leaves it at the regulated level, about 0.49 V at ff against a
0.735 V supply. An inverter on vreg driven by a full-swing input switches early on the rising input and late
on the falling one. The complement rail was made by an inverter on vreg as well, so both rails carried the same
error with opposite signs (-8.9 ps on t0 and +7.4 ps on c0 at ff). That is a shift of the rail crossings,
which the cross-coupled pairs cannot remove, and it held unchanged along the line. The last stage, on vdd with
an input that reaches only vreg, lengthened the high phase of out by a further 8 ps, because its pmos is not
fully off while its input is high.

Fix
---

The complement rail at the entry is made on vdd, so both rails of stage 0 see full-swing inputs and the error
is common to both. The cross-coupled pairs remove a common error over the following stages (t21 within 0.8 ps
at ss). Two stages on vdd restore the full swing at the end, and stage 23 has a stronger pull-down (9p/8n
instead of 10p/7n), which takes out the remaining 1.5 ps. At code 0 the duty error of ck0 went from +12.3 to
-0.24 ps at ff and from +7.3 to -0.29 ps at ss.

The figures come from characterisation decks of clk_rx, the trial line with its regulator and clk_buf at
codes 0 and 63 (transistor schematics, ngspice), which are not kept in the project.
