# dcc: delete all also dropped the save

The bench pauses its transient after every window with `stop when` and clears the stop
with `delete all` before it sets the next. In ngspice a `save` sits in the same list as
the stops, so the `delete all` just before each case's first `tran` removed the save of
the four vectors that the measures read, and every node and branch was saved, about 510
vectors a case. The save now follows that first `delete all`. Deletes made while the
analysis runs leave its vectors as they are, so the plot holds time and the four saved
vectors to the end of the case.

The figures did not change in any printed digit, and the run's system time halved. In
one run beside a copy of the previous deck at the same time, at tt and 1 GHz, it took
49.6 CPU seconds against 53.9, but the machine's load moves a run by as much as that.
