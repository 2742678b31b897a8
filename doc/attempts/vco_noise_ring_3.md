# vco_noise_ring, attempt 3: larger pull-ups

The line needs the flicker part from 7.73 to 6.85 ps, 21 % less noise power, and
the pull-ups carry most of it, so their gate area must grow by about 1.27 at the
same W/L. The stage's pull-up went from 48 um / 0.26 um to 54.2 um / 0.294 um.

On the schematic ring at slow (scratch decks, one transient a VCTRL point) the top
band at the window top fell from 1.288 to 1.163 GHz (-10 %), and band 23, the one
the search keeps for 1.0 GHz, from 1.169 to 1.048 GHz. The extracted top band now
reads about 1.15 GHz at slow, 125 C, 1.14 V, so it would fall to about 1.04 GHz:
osc_range_high (1.0 GHz) keeps 4 % and the drawing's margin row (1.25 GHz) misses
further. The pull-up's gate is a third of the node's load, so its flicker cannot be
bought with area without speed.

The route that is left scales the whole ring: every stage device, the tails, the
sum diode and every band and fine leg by about 1.3 at the same current density.
The speed stays, each device's flicker falls against the larger charge a cycle,
and the noise power falls by 1.3 for about 1.5 mW more (power reads 5.8 mW
against the specification's 18 mW). It is a redraw of most of the block and was
not made here. Best figure: 8.77 ps at slow, attempt 1.

Run: scratch decks of the schematic ring (bias, vco, vco_buf) at slow, bands 23
and 31, 2026-12-22. Not kept.
