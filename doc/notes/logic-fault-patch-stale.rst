Logic fault patch written for the old checker
=============================================

Failure
-------

After the logic moved to the single engine, tests/faults/logic_prbs_history.patch no longer applied: its one
hunk named the history update of the old PRBS7 checker, inside the reset branch of its counting block, and the
new checker updates the history in a block of its own. A fault whose patch does not apply cannot run, so the
logic fault would have failed the sign-off instead of being caught.

Cause
-----

The patch was made against the file as it stood, with its context lines, and the rewrite moved those lines.

Fix
---

The patch was made again against the new rtl/dq_prbs_check.sv with the same slip (the first seven bits of each
word kept as the history instead of the last seven). On a patched copy ``scripts/logic.py`` with the skew and
training cases gave 159 failures, and the clean-clone run of ``.ci/run`` caught it on logic_failures. After a
change to a file that a fault patch names, the patch must be tried with ``patch -p1 --dry-run``.
