# lsi: bench title line read as a netlist line

The first run of `benches/lsi.sp` through a corner wrapper stopped with "unknown
parameter (duty)" on line 1. The wrapper `.include`s the bench, so the bench's title
line is no longer the deck title and ngspice parsed it as an element line. The title
line now starts with `*`, which is still a valid title when the bench runs on its own
and a comment when it is included.
