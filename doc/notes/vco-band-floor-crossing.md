# vco: band 0 above 0.5 GHz at ss with best-case passives

With ss devices and res and cap at bcs, band 0 at VWLO ran at 0.511 GHz at -40 C,
1.26 V on the extracted ring (osc_range_low 0.5 GHz), so N = 10 could not lock
there and the osc bench stopped before the gain ratio. The corners kept band 0 at
0.484 GHz at worst (fast, -40 C, 1.26 V).

Cause: the low resistors raise the unit current, the Vth/R part as 1/R and the
constant-gm part as 1/R^2, and band 0 is almost all band floor. The floor's 40
fingers (from 53 when the ring was drawn, note "vco: band 0 above 0.5 GHz on the
extracted ring") left band 0 at the window bottom 3 % under the row at fast and
nothing in hand for this crossing.

Fix: the band floor (XML0) from 40 to 34 fingers, its source resistor XRB0 from
3.636 to 3.091 um so that it stays 2 kOhm for 11 fingers. The fine floor stays at
30 fingers. Band 0's span is the fine floor's, and band 0 overlaps band 1 by only
11.5 % at ss with bcs, 125 C, 1.14 V. Resizing the extracted netlist of that end
to 34 band and 28 fine fingers left 4.9 %. A lighter B0 could win it back only by
widening the step from band 1 to band 2, which overlap by 16 % there, so B0 was
left as it is (reckoned from the leg currents, not simulated).

The floor's size came from the same extracted deck with XML0 and XRB0 resized,
bands 0 and 1 only. Band 0 at VWLO at ss with bcs, -40 C, 1.26 V:

| band floor (fingers) | 40 | 34 | 33 | 32 | 30 |
|---|---|---|---|---|---|
| f (GHz) | 0.511 | 0.487 | 0.482 | 0.476 | 0.465 |

The first drawn attempt had 33 fingers (three band units) and gave 0.482 GHz with
every row met. 34 fingers is the smallest floor that keeps band 0 under 0.49 GHz,
and each finger more saves about 0.01 of the worst gain ratio, so the drawing
has 34.

Extracted ring, osc bench, worst over the four temperature and supply ends, with
40 fingers, then 34. The runs were `signoff sim signoff/robgear.toml osc --corner
tt,slow,fast -j 2`, and the same with `--corner ff_rc_wcs` and `--corner
ss_rc_bcs` and `--samples 0`, all in a scratch copy of the tree whose limits file
adds the crossings as corners:

| figure | tt | slow | fast | ff_rc_wcs | ss_rc_bcs |
|---|---|---|---|---|---|
| f_low_ghz | 0.473, 0.448 | 0.474, 0.445 | 0.484, 0.459 | 0.446, 0.424 | 0.511, 0.486 |
| f_high_ghz | 1.317, 1.312 | 1.158, 1.153 | 1.483, 1.476 | 1.336, 1.328 | 1.229, 1.225 |
| overlap_min_pct | 20.7, 20.7 | 18.7, 18.4 | 23.0, 23.0 | 29.0, 28.7 | 11.5, 11.5 |
| reach_steps_min | 1.29, 1.30 | 1.27, 1.28 | 1.28, 1.32 | 1.45, 1.45 | 1.12, 1.17 |
| gain_ratio | 0.89 to 1.10, 0.95 to 1.14 | 0.99 to 1.46, 0.96 to 1.47 | 0.79 to 1.02, 0.90 to 1.06 | 0.82 to 0.97, 0.83 to 0.99 | 0.90 to 1.53, 1.08 to 1.61 |
| overlap, 5 mismatch samples | 31.9, 30.7 | 17.4, 15.5 | 43.1, 41.4 | | |

At ss with bcs the 40-finger gain ratio leaves out -40 C, 1.26 V, where the bench
stopped. The 34-finger ring reads 1.13 there. The gain ratio rises at the low
bands, as it did when the floor first went down, because the lower floor leaves
the fine current as it was and the band kept for 0.5 GHz carries a larger fine
share. At ss with bcs, -40 C, 1.14 V it went from 1.13 to 1.25, out of the row's
0.8 to 1.2, while fast's 125 C, 1.26 V end came inside it (0.79 to 1.01). The top
band lost 0.3 to 0.6 %, so osc_f_high_margin stays open at slow (1.153 GHz) and
at ss with bcs, 125 C, 1.14 V (1.225 GHz).
Reach at ss with bcs, 125 C, 1.26 V rose from 1.12 to 1.28 steps, because band 2
now runs under 0.5 GHz at VHOLD there and band 1 is no longer kept for any lock
point. Slow's mismatch sample 4 moved most (17.5 to 15.5 %), 5.5 points over the
row.
