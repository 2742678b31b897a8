# osc_f_high_margin, attempt 3: a narrower pull-up

The stage's pull-up from 48 um to 40 um, for less gate load on the node.

On the schematic ring at ss, -40 C, 1.14 V, band 31, the top band at the window top
fell from 1.282 to 1.268 GHz (-1.1 %): the pull-up's drive sets the rising edge at
the top band, and the load it saves does not make up for it. Together with attempt
1 (the band legs, which lift only the upper bands but cost the overlap and reach)
and attempt 2 (a lighter node, which moves every band alike), no change of one
block part widens the ring's range from 2.52 to the 2.50 the rows need with the
crossings' margin. Best figure: 1.160 GHz at slow, -40 C, 1.14 V, the committed
ring (osc bench, signoff sim osc of 2026-12-22).

Run: scratch decks of the schematic ring (bias, vco, vco_buf), 2026-12-22. Not
kept.
