Measures of the channel bench
=============================

Failure
-------

The far-end crosstalk figure is 20·log10(|S_n1| + |S_n2|), taken from two copies of
the channel with one neighbour driven in each. A dot measure can't form it: ngspice
turns ``par('...')`` in ``.meas ac`` into a behavioural source, which knows neither
``vdb`` nor ``db`` and can't take a magnitude in an ac analysis. A separate measure for
each neighbour would print more figures than the bench's two.

Fix
---

The bench keeps its ``.ac`` line and runs it from a control block, where ``let`` forms
the loss and the magnitude sum and ``meas ac`` prints ``loss_8g_db`` and ``fext_8g_db``.
The control block also lets scripts/plot_channel.py add a ``wrdata`` of the same run.

The inductors of each section first had couplings only between neighbouring lines.
ngspice then printed a warning about an incomplete set of K couplings for every
section, about 2,000 lines a run, so the outer lines now couple at a quarter of kL.

The bench is testbench/channel_bench.sp, an ngspice ac run of the passive channel.
