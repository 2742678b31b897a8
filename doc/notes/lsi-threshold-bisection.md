# lsi: threshold found by bisection

The lsi bench used to take VA's slope at two fixed OR duties, 3 % and 7 %, and
interpolate to zero slope, so the threshold could only be printed between them.
It also leaned on a straight line over a wide span. VA moves by up to 0.3 V in the
0.8 us window at those duties and the leak follows VA, so the line bent, and the
bench read 5.60 % at tt where the slope really changes sign at 5.28 %.

The bench now bisects the UP pulse width from 0.1 to 4 ns (0.5 to 20 % duty at
50 MHz) in eight steps. Each step starts VA at 0.6 V, samples it just ahead of
pulses 5 and 25, and keeps the half of the bracket in which the slope changes
sign. The last steps either side are 0.08 % of duty apart, and the figure is
interpolated between them on the duty measured at the UP pin. A threshold below
0.5 % or above 20 % prints the end of the search, which fails the row.

| corner | threshold_pct |
|---|---|
| tt | 5.28 |
| slow | 5.45 |
| fast | 5.14 |

These come from `signoff sim signoff/robgear.toml lsi --corner CORNER` on the
schematic.

The deck holds two circuits behind `.if (search == 0)`. The main run keeps the
attack, Schmitt and force instances, and `alterparam search=1` with `reset` swaps
them for the single threshold instance, so each search step simulates one
indicator and the bias block instead of four indicators. Together with dropping the
two old threshold instances and stopping the force instance's pulses after 1.6 us,
the bench went from about 300 to about 140 CPU seconds at tt.
