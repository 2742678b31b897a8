# osc_f_high_margin, attempt 1: every band leg but the floor 1.25 times larger

The band legs of bits 0 to 4 (12, 26, 54, 112 and 238 band fingers in place of 10,
21, 43, 90 and 190), their fine legs, switches and source resistors in the same
ratio, so that band 0 keeps its current and the top band gains about a fifth. The
ring was drawn again from it (421 um x 626 um) and passed robgear_vco.

The osc bench on the extracted ring, all corners and ends, read f_high 1.227 GHz at
slow, 125 C, 1.14 V against the row's 1.25 GHz (1.160 GHz before), band 0 at 0.460
GHz at worst (unchanged), but the least overlap fell from 25.7 to 12.0 % and the
reach from 1.35 to 1.14 steps (rows 10 % and 1.1 steps), both at slow, 125 C, 1.14
V. The top band gains less than its current, because at 125 C and 1.14 V the
unstarved pull-ups set a growing share of its period.

Run: `signoff sim signoff/robgear.toml osc` on a scratch copy of commit f56f69e with
this change, 2026-12-22. Not kept: it leaves the row missed and spends most of the
overlap and reach margins.
