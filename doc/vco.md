# vco: banded ring oscillator

The surprising trade-off in this ring is between range and loop gain. The plan
takes the band current from the constant-gm bias, so that Kvco / f_out and the
pump current would follow each other over corners and leave a loop gain set by
resistor ratios. But IB_VCO moves about 2:1 between ss, -40 C, 1.14 V and ff,
125 C, 1.26 V, and 32 binary bands over a 0.35 V window cannot cover 0.5 to
1.25 GHz with that spread on top. We therefore mix a Vth/R current into the unit
reference, which holds the frequency at a given code within about 1.2:1 over all
corners and ends, and accept that Kvco / f_out at 1.0 GHz now reads 0.26/V at
slow and 0.37/V at fast against 0.35/V at tt. If the pump follows the bias
block's constant-gm current (7.3 to 15.1 uA where it is 10.0 uA at tt, read from
the bias block at the corners and ends), the product of pump current and Kvco at
1.0 GHz is 0.83 of tt at slow and 1.01 at fast, but 0.56 at ss, -40 C, 1.14 V and
1.52 at ff, 125 C, 1.26 V. The model has to carry that spread.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| VCTRL | in | loop filter voltage, window 0.40 to 0.75 V, gate of the fine-path NMOS |
| B0..B4 | in | band code, B4 the MSB, higher code is faster |
| IB_VCO | in | 10 uA from the bias block's constant-gm mirror, into an NMOS diode |
| P1, P2, P3 | out | ring nodes 120 degrees apart; vco_buf takes P3 |

## Design

### Ring

Three inverters are starved on the NMOS side only (the note on ring start-up
explains why the pull-ups stay unstarved). Each tail (XMT, 244 um / 1 um) mirrors
NSUM at a gain of one from the sum diode XMD. The pull-up is 60 um / 0.26 um. It
sets where the next stage trips, so it is sized for the worst low-band swing
(a ring node still falls to 0.42 V at band 0, ff, 125 C, 1.26 V) rather than for speed.
Most of the node capacitance is the NMOS gate (96 um / 0.26 um), which keeps the
tuning gain d ln f / d ln I near 0.6 to 0.7 over most of the range.

### How Kvco tracks f_out

Every band bit switches two PMOS legs through one switch: a band leg on the
filtered gate PF and a fine leg on NF, the gate of the fine-path diode. The fine
path is an NMOS (40 um / 1 um) over 1.8 kOhm of rppd, driven by VCTRL. So the sum
current is

    I_NSUM = (b + 5) I_unit + (b + 7.5) I_fine(VCTRL)

and Kvco / f_out is the ring's d ln f / d ln I times the fine share's slope,
nearly the same at every band. The extra 2.5 fine units of the floor widen the
low bands, where the ring's own gain is lowest. At tt the 1.0 GHz lock point
(band 19, 0.47 V) has Kvco = 351 MHz/V and the 0.5 GHz lock point (band 2, 0.52 V)
154 MHz/V, a gain ratio of 0.88.

### Band plan

The unit current (51 uA a unit at tt) comes from PR, which sums the constant-gm
input (49 uA through XMI1) and a Vth/R current (XMG1's weak-inversion Vgs across
XRG, 50 uA). The first rises with temperature and the second falls, and
the mix was chosen on the full corner grid. Band 0 at 0.40 V and band 31 at
0.75 V then sit near 0.41 and 1.40 GHz at tt. Adjacent bands overlap by at least
14 % of a band's span at every corner and end, and the search's band reaches at
least 1.19 steps above VHOLD.

The legs are 1 um long, so their flicker is low, and their gates are filtered by
400 kOhm and 59 pF of cap_cmim (corner 6.8 kHz). The filter cannot go down to
1 kHz: thin-oxide gate leakage through a MOhm resistor would shift PF by tens of
mV at ff and 125 C (see the note on filter leakage). A transmission gate shorts
the filter resistor for the first 2.6 to 3.1 us after power-up. At ss, -40 C the
leg current is within 1 % of its final value 2 us after a 0.5 us supply ramp,
with VCTRL at 0 V, and the ring runs from 1.1 us.

Headroom is tightest at ss, -40 C, 1.14 V, band 31, 0.75 V: NSUM is 0.52 V, the
switches drop 0.21 V and the legs keep 0.41 V against a VDSAT of 0.21 V.

### Noise

The ring's own devices are large: tails of 244 um2 and pull-ups at twice the
minimum length. The bias path is long-channel and filtered, but its unfiltered
parts (the legs' own channel noise, the sum diode XMD and the fine diode XFM2)
still dominate it, mostly through flicker. Two runs of
`signoff sim signoff/robgear.toml vco_noise --corner slow` (schematic, lock at
band 22 and 0.46 V) give:

| figure | filter 200 kOhm, 29 pF | filter 400 kOhm, 59 pF |
|---|---|---|
| ring, white and flicker (row at most 8 ps) | 6.53 ps | 6.53 ps |
| bias and fine path (row at most 3 ps) | 5.70 ps | 4.51 ps |
| filter resistor XRF | 3.42 ps | 1.35 ps |
| sum diode XMD | 2.59 ps | 2.59 ps |
| 16-unit band leg XML5 | 2.12 ps | 2.13 ps |
| fine diode XFM2 | 1.52 ps | 1.53 ps |
| L(1 MHz), all sources | -95.9 dBc/Hz | -96.0 dBc/Hz |

The bias row is still missed. The next step is source degeneration of the legs
and the fine mirror (about 0.1 V of rppd, which the legs' 0.2 V of headroom at
ss, -40 C allows) and a sum diode and tails of twice the width and length, which
cuts their flicker by 6 dB but loads NSUM with about 36 pF, so the ring's
tuning curves and the fine path's pole must then be checked again.

### Power

At tt and 1.0 GHz the block draws 4.24 mW: 1.83 mW in the leg, reference and
fine branches and 2.41 mW in the ring. At 1.26 V and 125 C it reaches 5.5 mW.

## Results

From `signoff sim signoff/robgear.toml osc --corner tt,slow,fast` and, for the
plain tt point, `signoff sim signoff/robgear.toml osc --corner tt --samples 0 --at
temp=27 --at vdd=1.2`, on the schematic (wire-load estimates, no layout). Each
column is the corner at its own temperature and supply. Kvco and the power are
read at the lock points of the bands that the one-sided search keeps for 0.5 and
1.0 GHz.

| figure | tt (27 C, 1.2 V) | slow (125 C, 1.14 V) | fast (-40 C, 1.26 V) |
|---|---|---|---|
| f_low_ghz (band 0, 0.40 V) | 0.411 | 0.375 | 0.466 |
| f_high_ghz (band 31, 0.75 V) | 1.398 | 1.232 | 1.548 |
| overlap_min_pct | 24.5 | 15.8 | 31.9 |
| reach_steps_min | 1.47 | 1.44 | 1.26 |
| band kept for 0.5 / 1.0 GHz | 2 / 19 | 3 / 22 | 0 / 16 |
| kvco_lo_mhz_per_v (0.5 GHz) | 154 | 153 | 189 |
| kvco_hi_mhz_per_v (1.0 GHz) | 351 | 257 | 371 |
| gain_ratio | 0.88 | 1.19 | 1.02 |
| power_mw (1.0 GHz) | 4.24 | 3.78 | 4.96 |

Over the temperature and supply ends of the three corners the worst figures are
f_low 0.466 GHz (fast, -40 C, 1.26 V), f_high 1.232 GHz (slow, 125 C, 1.14 V),
overlap 14.2 % (slow, 125 C, 1.26 V), reach 1.19 steps (tt, -40 C, 1.26 V) and a
gain ratio from 0.84 (fast, 125 C, 1.26 V) to 1.19 (slow, 125 C, 1.14 V). Kvco at
1.0 GHz ranges from 257 to 392 MHz/V over the ends and at 0.5 GHz from 137 to
189 MHz/V. Five mismatch samples at each corner keep the overlap at 12.4 % or
more. In those samples the gain ratio reaches 1.21 at slow, which no row judges.

At the resistor and capacitor crossings (ff with wcs, ss with bcs, run once with
the scratch copy of the deck) the figures stay inside the rows except at ss with
bcs, 125 C, 1.14 V, where the overlap falls to 9.0 % (band 0) and the gain ratio
reaches 1.22. More fine floor would fix the overlap there but push the slow
corner's gain ratio over 1.2, so this case is listed rather than mended.

One project row is not met on this schematic: `osc_f_high_margin`, at 1.232 GHz
against 1.25 at slow and 1.14 V (both temperature ends), where the pull-up limits
the top band. The bias-path noise row (`vco_noise_bias`) is also open at 4.5 ps.

## Testbench

`benches/osc.sp` runs the bias block, the vco, vco_buf and two inverter loads,
with VCTRL through 1 kOhm and 0.95 pF. For every band it measures the frequency
and the vco supply power at 0.40, 0.45 and 0.75 V, then sweeps the two bands that
the search keeps for 0.5 and 1.0 GHz at 0.50, 0.60, 0.70, 0.90 and 1.10 V for the
loop's fit. Each point is a separate transient from the DC point: a 2 mA, 150 ps
pull on P1 starts the ring, and the frequency comes from the rising edges of the
buffer output from the second edge on, at 50 steps to the guessed cycle. The
deck writes `osc_tuning.txt`, and `benches/osc_figures.py` turns it into every
judged figure and `tuning_curves.png`. A run takes about 90 CPU seconds on a loaded machine.

| figure | meaning |
|---|---|
| f_low_ghz, f_high_ghz | band 0 at 0.40 V and band 31 at 0.75 V |
| overlap_min_pct | least of f(b, 0.75) - f(b+1, 0.40) over f(b, 0.75) - f(b, 0.40) |
| reach_steps_min | least of f(b, 0.75) - f(b, 0.45) over f(b+1, 0.45) - f(b, 0.45), over the bands with f(b, 0.45) below 1.0 GHz and f(b+1, 0.45) above 0.5 GHz |
| band_lo, band_hi | the fastest band at or below 0.5 and 1.0 GHz at 0.45 V (band 0 if none) |
| kvco_lo_mhz_per_v, kvco_hi_mhz_per_v | slope at the crossing of 0.5 and 1.0 GHz on those bands, from a parabola through the three nearest points |
| gain_ratio | 2 x kvco_lo / kvco_hi |
| power_mw | vco supply power at the 1.0 GHz lock point |
