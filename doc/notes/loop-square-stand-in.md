# Loop: a square-wave stand-in for the divided ring, tried and not kept

The settling runs' behavioural divider is a d_osc behind a delay buffer and a level
bridge. An older note put 40 % of a settling run's cost on d_osc's events. We
measured it again on the settle_n20 deck of a loop bench run at tt (schematic,
ngspice 45), with the runs side by side on the same load. A 30-cycle run with an
ideal pulse in place of the stand-in, so with the loop open, took 2885 time points
and 33 CPU seconds against 4177 points and 44 s with d_osc. In the 150-cycle run the
locked cycles take about 118 points each, almost all of them in the nanosecond after
the reference edge, where the PFD, the pumps and the indicator switch. The stand-in
costs at most about a quarter of a settling run, not 40 %.

We then tried XSPICE's analog `square` model. It integrates the divided phase from
the same curve and sets each coming edge as a breakpoint of the step control, with
no events. Its phase starts at zero, so the first edge comes half a divided period
into the run, and the reference was placed 1 ns ahead of it. With the divider's
delay as a lossless line it took 19637 points and 187 CPU seconds against 18400
points and 173 s for d_osc, run side by side. With the delay folded into the start
as a phase lead it took 20821 points. The model re-computes its edge from the newest
VCTRL at every step, so the step control chases each edge with a few extra points.

It is the truer stand-in. Against the edges that the run's own VCTRL gives through
the fitted curve (trapezoid rule, with the divider's delay), d_osc's divided edges
drift by up to 29 ps (17 ps rms) during the first 0.6 us after the 1 ns step and
come back to 2 ps, while square stays within 6 ps (10 ps with the line). The
settle_n20 figures moved with it: model_error_pct 6.24 to 5.24 %, lock_error_ppm
52.3 to 47.7, spe_ps 49.9 to 48.7, settled_n20_us 1.39 to 0.53. But square stopped
on "timestep too small" at a node of the filter's resistor twice with the KLU solver
(at 180 ns and at 359 ns), and once without KLU when its control input was filtered
by a 0.5 ns RC. The step control's chase of a moving breakpoint is what fails there,
and a settling run that stops at one corner is a failed row.

The bench keeps d_osc. Its edge drift after a phase step stays, and it is part of
what model_agreement and settled_n20_us read. KLU was tried on the settling decks as
well and not kept (see the note on KLU in the settling runs).
