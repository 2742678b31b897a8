# Loop: the behavioural divider set the settling runs' cost

The settling runs cost about 2.4 CPU seconds a reference cycle, and much of that was
not the transistor core. d_osc queues its next edge at every analog call, and the
extra breakpoints and rejected steps follow it: a 0.2 us run of the core with an
ideal pulse for FB took 1018 time points and 21 s, and the same run with an unused
d_osc and level bridge beside it took 1839 points and 34 s. With d_osc driving FB,
about a quarter of the steps were rejected.

A stand-in without events was tried: the phase integrated on a capacitor from the
tuning table, a tanh edge from a behavioural source, and a 100 pF follower so that
the step control would resolve each edge. It cut a 0.4 us run from 74 to 42 s, but
it is unsafe. A step that lands on a reference breakpoint is taken whole, and when a
divided edge falls inside it the edge moves by up to 230 ps; in 150 cycles near lock
this happened twice. Making the reference the same way ended in "timestep too
small". The stand-in therefore keeps d_osc and the level bridge, whose events are
exact breakpoints, and the runs were shortened instead.

A later measurement on the present settling deck put the stand-in at no more than a
quarter of a settling run (see the note on the square-wave stand-in).
