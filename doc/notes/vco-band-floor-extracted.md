# vco: band 0 above 0.5 GHz on the extracted ring

The first osc run on the extracted ring (signoff sim signoff/robgear.toml osc
--corner tt,slow,fast) gave band 0 at the window bottom 0.530, 0.527 and 0.539 GHz
at -40 C, 1.26 V at tt, slow and fast, against the row's 0.5 GHz (osc_range_low; on
the schematic with its 10 fF wire loads the worst was 0.485 GHz at tt). Those three
runs then found no band for the 0.5 GHz lock point, so their gain ratios were not
measured. The top band went the other way: 1.165 to 1.175 GHz at slow, 125 C,
1.14 V against 1.264 GHz on the schematic.

Cause: the extracted ring's junctions are smaller than the schematic's (Magic gives
each finger about 0.19 um of diffusion a side; the schematic writes 0.34 um), while
its wiring adds 72 fF to each ring node; at band 0 the ring ran 5 % faster than the
schematic with no wiring (0.530 against 0.506 GHz at tt, -40 C, 1.26 V, ring bench with
band 0 at the window bottom).

Fix: the band floor (XML0 and its resistor) from 53 to 40 fingers. On the ring bench
47 fingers gave 0.484 GHz on the schematic, not enough for the extracted ring; at 40
the osc run gives 0.491 GHz at worst (fast, -40 C, 1.26 V), the top band 1.165 GHz at
worst (slow, 125 C, 1.14 V), overlap at least 17.0 % and reach 1.24 steps on that
drawing. On the drawing as committed, with the legs common-centroid and the wide
tracks, the CI run of b94a393 gives 0.484 GHz, 1.157 GHz, 16.9 % and 1.25 steps. The
fine floor (7.5 units) was kept, so the low bands' Kvco rose against their
frequency: the gain ratio at slow, 125 C, 1.14 V went from 1.27 on the schematic and 1.37
on the first extracted run to 1.45 (osc_gain_ratio, already out of reach).
