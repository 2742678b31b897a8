# osc_f_high_margin, attempt 2: a lighter ring node

The stage's pull-down NMOS from 96 um to 72 um, since its gate is most of the node's
load and the tail, not this device, sets the current.

On the schematic ring at ss, -40 C, 1.14 V (band 31, one transient a VCTRL point),
the top band at the window top rose from 1.282 to 1.508 GHz (+17.6 %), and from the
window bottom from 1.156 to 1.378 GHz. Every band speeds up by about the same share,
so band 0 at ff, -40 C, 1.26 V, now 0.460 GHz on the extracted ring, would reach
about 0.54 GHz against osc_range_low's 0.5 GHz. The ratio that the two rows need
together, 1.25 GHz at the slowest end over 0.5 GHz at the fastest, is 2.50, and the
extracted ring gives 1.160 / 0.460 = 2.52 across its corners and ends. A common
speed-up therefore fits only between 1.078 and 1.086, and the ss-with-bcs crossing
(band 0 at 0.486 GHz, "Range crossings") closes it below 1.029.

Run: scratch decks of the schematic ring (bias, vco, vco_buf), 2026-12-22. Not
kept.
