# vco: banded ring oscillator

The surprising trade-off in this ring is between range and loop gain. The plan
takes the band current from the constant-gm bias, so that Kvco / f_out and the
pump current would follow each other over corners and leave a loop gain set by
resistor ratios. But IB_VCO moves about 2:1 between ss, -40 C, 1.14 V and ff,
125 C, 1.26 V, and 32 bands over the VCTRL window cannot cover 0.5 to 1.25 GHz
with that spread on top. We therefore mix a Vth/R current into the unit
reference, which holds the frequency at a given code within about 1.2:1 over all
corners and ends, and accept that Kvco / f_out at 1.0 GHz reads 0.24/V at slow
and 0.37/V at fast.

The second pass kept the ring's tails and reworked what feeds NSUM. Every leg
and the reference diode are degenerated with rppd, the sum diode has nine times
the gate area, the fine mirror runs at half the gain and the leg filter's
resistor is twice as long. That brought the bias path from 4.5 to 2.7 ps at
slow, but at tt and fast it still reads 3.1 ps against its 3 ps row. The top
band gained its margin from the two upper band bits, which carry more than
binary weight, and from a unit current that leans more to the constant-gm part.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| VCTRL | in | loop filter voltage, gate of the fine-path NMOS; window from VWLO to VWHI of the bias block (0.40 to 0.785 V at 1.2 V) |
| B0..B4 | in | band code, B4 the MSB, higher code is faster |
| IB_VCO | in | 10 uA from the bias block's constant-gm mirror, into an NMOS diode |
| P1, P2, P3 | out | ring nodes 120 degrees apart; vco_buf takes P3 |

## Design

### Ring

Three inverters are starved on the NMOS side only (the note on ring start-up
explains why the pull-ups stay unstarved). Each tail (XMT, 244 um / 1 um) is
driven from NSUM. Most of the node capacitance is the NMOS gate (96 um / 0.26
um). The pull-up (48 um / 0.26 um) sets where the next stage trips, so it is
sized for the low-band swing: a ring node at band 0 falls to about 0.2 V at ff,
125 C, 1.26 V. A wider pull-up does not help the top band, because its gate load
grows as fast as its drive.

The tail spends most of the cycle in triode, and its size sets how far the ring
is current-starved. A smaller tail widens the ratio of top to bottom frequency
but flattens the top band at ss and 125 C (see the note on tail size and range),
so the tails stay at 244 um.

### How Kvco tracks f_out

Every band bit switches two PMOS legs through one switch: a band leg on the
filtered gate PF and a fine leg on NF, the gate of the fine-path diode. The fine
path is an NMOS (80 um / 0.5 um) over 880 Ohm of rppd, driven by VCTRL, into a
48-unit diode. So the sum current is

    I_NSUM = w_b I_unit + (w_f + 7.5) I_fine(VCTRL)

where w_b counts the band units switched on (3.1 for the floor, 4.8 on the
schematic) and w_f the fine units, nearly in proportion. Kvco / f_out is then the
ring's d ln f / d ln I times the fine share's slope, nearly the same at every
band. The 7.5 fine units of the floor, against 3.1 band units, widen the low
bands, where the ring's own gain is lowest.

The sum diode is three 732 um / 1 um devices in series, which have the W/L of
one tail and nine times its gate area. The stack's body effect raises the tails'
current by under 1 %, and its gate capacitance slows NSUM's settling after a
disturbance to about a factor of two a cycle.

### The window top: fine-path headroom against loop gain

After calibration the band never steps in lock, so drift may leave VCTRL anywhere
in the window, and the loop must keep its gain there. The first drawing did not:
at slow (ss, 125 C, 1.14 V) the fine path's input NMOS left saturation from 0.7
V, because NF fell with the diode's rising current, and the kept band's Kvco fell
from 220 to 153 MHz/V at the window top (note on the fine path at the slow window
top). The fix halves the fine mirror's current a finger: twice the diode and
fine-leg fingers and half their source resistance, which keeps the mirror ratio
and the legs' flicker and raises NF by 0.13 V at the top. XFM1 went to 0.5 um for
gain at the window bottom, and both pumps' master current rose by 13/12.

| figure (model on the extracted ring) | before (CI run of c835cf8) | after (make model-params of 2026-12-22) |
|---|---|---|
| narrow crossover, least of the window: tt / slow / fast (MHz) | 0.548 / 0.297 / 0.535 | 0.629 / 0.433 / 0.675 |
| narrow bandwidth at band centre, tt (MHz) | 0.555 | 0.647 |
| wide bandwidth, tt (MHz) | 2.21 | 2.57 |
| least phase margin: tt / slow / fast (deg) | 55.6 / 56.6 / 52.5 | 55.1 / 54.4 / 54.4 |
| jitter, worst of the window: tt / slow / fast (ps) | 7.64 / 12.77 / 6.95 | 6.98 / 9.51 / 5.94 |
| vco_noise_ring: tt / slow / fast (ps) | 6.56 / 12.03 / 5.86 | 5.90 / 8.77 / 4.82 |
| vco_noise_bias: tt / slow / fast (ps) | 3.15 / 3.72 / 3.17 | 2.96 / 2.94 / 2.84 |
| ring input capacitance on VCTRL, slow (pF) | 0.40 | 0.25 |

The trade-off is the loop's spread over corners, not the headroom: the narrow
loop at slow still reads 0.66 of tt's at its least, while the row on the window
(0.48 MHz) and the 0.7 MHz ceiling at tt together need 0.686. A common factor on
pump or fine gain moves tt as much as slow, and the pump is at 7.55 of its 8 uA
at fast, 125 C. The ring's flicker carries the rest of vco_noise_ring at slow
(the three pull-ups, 4.7 to 4.8 ps each); a larger pull-up slows the top band by
10 % for 11 % less noise. Both rows stay open with their records in doc/attempts/.

### Band plan

The unit current (55 uA a unit at tt) comes from PR, which sums about 60 uA of
the constant-gm input through XMI1 and 42 uA of Vth/R current (XMG1's
weak-inversion Vgs across XRG). The first rises with temperature and the second
falls. The mix leans to the constant-gm part so that band 31 at ss and 125 C
runs as fast as at -40 C, and band 0 at ff runs no faster hot than cold.

The band legs are built from fingers of 1.5 um / 1 um. The weights in fingers
are 34 for the floor and 10, 21, 43, 90 and 190 for B0 to B4, against 11, 22,
44, 88 and 176 for binary. B0 is one finger short so that band 0 overlaps band 1
at ss with low resistors. B3 and B4 carry extra current, which gives band 31
about 6 % more band current than the first pass and costs overlap only at the
steps to bands 8 and 16 (33 and 31 % at slow, 125 C, 1.14 V, where the other
middle bands overlap by 45 to 80 %). The fine legs follow the same weights in
fingers of their own.

The floor had 53 fingers on the schematic. The extracted ring ran faster at its
bottom, so band 0 crossed 0.5 GHz at the window bottom at -40 C, 1.26 V and the
floor went to 40 (note "vco: band 0 above 0.5 GHz on the extracted ring"). At
ss with best-case passives band 0 still ran at 0.511 GHz there, because the low
resistors raise the unit current, and the floor is now 34 fingers, which puts it
at 0.486 GHz (note "vco: band 0 above 0.5 GHz at ss with best-case passives").
The price is the gain ratio. A lower band floor leaves the fine current as it
was, so the band kept for 0.5 GHz carries a larger fine share and its Kvco rises
against its frequency. On the extracted ring (osc bench) the worst ratio went
from 1.46 to 1.47 at slow and from 1.53 to 1.61 at ss with bcs, 125 C, 1.14 V,
and the top band lost 0.3 to 0.6 %. The fine floor could not follow in
proportion, because band 0's span is the fine floor's, and band 0 overlaps band 1
by only 11.5 % at ss with bcs, 125 C, 1.14 V (4.9 % with 28 fine fingers).

Headroom is tightest at ss, -40 C, 1.14 V, band 31 at the window top: NSUM is
0.52 V, the switches drop 0.21 V and the legs keep 0.31 V against a VDSAT of
0.21 V.

### Noise

Every leg, the reference diode XMR and the fine diode XFM2 have their own rppd
in the source (2 kOhm for 11 band fingers, 0.1 V at tt), and the small mirrors
XMG3 and XMT1 are degenerated to match so that the Vth/R loop and the start-up
timer keep their currents. The fine diode has twice the units at half the mirror
gain. The legs' gates are filtered by 800 kOhm and 59 pF of cap_cmim (corner 3.4
kHz). Thin-oxide gate leakage through the resistor puts PF 5.3 mV above PR at
ff, 125 C, 1.26 V with band 31 on, about 2 % of leg current. A transmission gate
shorts the filter resistor at power-up. A scratch deck with a 0.5 us supply
ramp, band 31 and VCTRL at 0 V opened the gate after 3.10 us at ss, -40 C, 1.14
V (2.98 us on the first pass), and PF was within 0.2 mV of PR from then on. At
ff and 125 C PF drifts up to its leakage offset after the gate opens, with the
filter's 47 us time constant (0.6 mV by 8 us, on an earlier version of this ring
with half the degeneration). Only the corner that is slowest to open was run on
the final ring.

Three runs of `signoff sim signoff/robgear.toml vco_noise --corner slow,tt,fast`
(schematic, the band kept for 1.0 GHz at 0.45 V) give:

| figure | tt | slow | fast |
|---|---|---|---|
| band, VCTRL (V) | 16, 0.474 | 18, 0.495 | 15, 0.498 |
| ring, white and flicker (row at most 8 ps) | 6.12 ps | 7.01 ps | 5.18 ps |
| bias and fine path (row at most 3 ps) | 3.14 ps | 2.74 ps | 3.12 ps |
| sum diodes XMD, XMD2 and XMD3 together | 1.98 ps | 1.66 ps | 2.02 ps |
| largest leg | XML5, 1.51 ps | XML5, 1.31 ps | XML4, 1.05 ps |
| filter resistor XRF | 0.67 ps | 0.50 ps | 0.74 ps |
| fine diode XFM2 | 0.73 ps | 0.68 ps | 0.71 ps |
| L(1 MHz), all sources | -97.1 dBc/Hz | -96.4 dBc/Hz | -98.1 dBc/Hz |

The bias row is met at slow and missed by 5 % at tt and 4 % at fast. The note on
the bias-path noise of the second pass gives the cause and what is left.

### Power

At tt and 1.0 GHz the block draws 3.96 mW (the first pass drew 4.24 mW). Over
the corners and ends it draws 3.41 to 5.30 mW at the 1.0 GHz lock point. The
plan allows the ring and its bias about 4 to 5 mW, and more than that is spent
only at ff, 125 C, 1.26 V. Degeneration adds no current. The fine path draws
twice its former current (0.10 to 0.37 mA over the window at tt), and the
heavier upper bits and the mix add current at the top bands, which the top band
needs at ss and 1.14 V.

## Results

This section is the schematic's second pass, before the ring was drawn, with
the band floor at 53 fingers. Every bench now simulates the extracted ring with
the floor at 34 fingers. Its figures are in README's results table (CI run), at
the range crossings in "Range crossings", and against the schematic in "vco
layout: the drawn ring".

From `signoff sim signoff/robgear.toml osc --corner tt,slow,fast` and, for the
plain tt point, `signoff sim signoff/robgear.toml osc --corner tt --samples 0
--at temp=27 --at vdd=1.2`, on the schematic (wire-load estimates, no layout).
Each column is the corner at its own temperature and supply. Kvco and the power
are read at the lock points of the bands that the one-sided search keeps for 0.5
and 1.0 GHz.

| figure | tt (27 C, 1.2 V) | slow (125 C, 1.14 V) | fast (-40 C, 1.26 V) |
|---|---|---|---|
| VWLO, VHOLD, VWHI (V) | 0.400, 0.450, 0.775 | 0.380, 0.431, 0.736 | 0.420, 0.470, 0.814 |
| f_low_ghz (band 0 at VWLO) | 0.428 | 0.390 | 0.493 |
| f_high_ghz (band 31 at VWHI) | 1.485 | 1.264 | 1.668 |
| overlap_min_pct | 33.0 | 17.6 | 40.5 |
| reach_steps_min | 1.56 | 1.24 | 1.46 |
| band kept for 0.5 / 1.0 GHz | 2 / 16 | 3 / 18 | 0 / 15 |
| kvco_lo_mhz_per_v (0.5 GHz) | 142 | 150 | 175 |
| kvco_hi_mhz_per_v (1.0 GHz) | 322 | 237 | 374 |
| gain_ratio | 0.88 | 1.27 | 0.94 |
| power_mw (1.0 GHz) | 3.96 | 3.66 | 4.57 |

Over the temperature and supply ends of the three corners the worst figures are
f_low 0.493 GHz (fast, -40 C, 1.26 V), f_high 1.264 GHz (slow, 125 C, 1.14 V),
overlap 17.6 % (slow, 125 C, 1.14 V), reach 1.22 steps (tt, 125 C, 1.26 V) and a
gain ratio from 0.72 (slow, -40 C, 1.26 V) to 1.27 (slow, 125 C, 1.14 V). Kvco
at 1.0 GHz ranges from 237 to 374 MHz/V over the ends and at 0.5 GHz from 103 to
175 MHz/V. Five mismatch samples at each corner keep the overlap at 15.3 % or
more and f_high at 1.259 GHz or more. In those samples the gain ratio reaches
1.29 at slow.

The four crossings of the design review were run as well. The first two are ends
of the corner runs. The resistor and capacitor crossings ran once from a scratch
copy of the corner's deck with the res, cap and hbt libraries swapped.

| crossing | f_low_ghz | f_high_ghz | overlap_min_pct | reach_steps_min | gain_ratio |
|---|---|---|---|---|---|
| ss, wcs, -40 C, 1.14 V | 0.425 | 1.268 | 32.6 | 1.53 | 1.04 |
| ff, bcs, 125 C, 1.14 V | 0.418 | 1.571 | 21.8 | 1.29 | 0.94 |
| ff with res and cap at wcs, -40 C, 1.26 V | 0.446 | 1.465 | 44.8 | 1.63 | 0.89 |
| ss with res and cap at bcs, 125 C, 1.14 V | 0.436 | 1.341 | 9.6 | 0.99 | 1.32 |

The crossing of ss with bcs is still outside the rows' bounds: the overlap of
band 0 is 9.6 % (9.0 % on the first pass), the reach of band 1 0.99 steps and
the gain ratio 1.32. Lower resistors raise the constant-gm part of the unit
current as 1/R^2 but the fine current only as 1/R, so the band steps grow
against the fine span. Making B0 one finger lighter gave band 0 7 points more
overlap at slow. At ss with bcs the fourth attempt read 11.0 %, and doubling the
degeneration in the fifth took 1.4 points of that back. On the extracted ring
with the 34-finger floor and VWHI at 0.654 of VDD, this crossing meets the
range, overlap and reach rows at all four ends ("Range crossings").

One osc row is not met on this schematic: `osc_gain_ratio`, from 0.72 at slow,
-40 C, 1.26 V (0.79 at tt, 125 C, 1.26 V) to 1.27 at slow, 125 C, 1.14 V. At
slow the ring's own gain d ln f / d ln I is lowest at band 0 and cold, and falls
again near the top of its range when hot, so Kvco / f_out at the two lock points
moves in opposite directions between the two ends. The band kept for 0.5 GHz
also moves its lock point by up to 0.2 V between samples and ends, and Kvco
along one band changes by about 10 % over that span. A change of the fine floor
shifts the whole span of the ratio, and the span (1.77:1) is wider than the
row's 1.5:1.

## Testbench

`benches/osc.sp` runs the bias block, the vco, vco_buf and two inverter loads,
with VCTRL through 1 kOhm and 0.95 pF. It first reads VWLO, VHOLD and VWHI from
the bias block's operating point at the run's supply and writes them at the head
of the table. For every band it measures the frequency and the vco supply power
at VWLO, VHOLD and VWHI, then sweeps the two bands that the search keeps for 0.5
and 1.0 GHz at 0.50, 0.60, 0.70, 0.90 and 1.10 V for the loop's fit. The VHOLD
point is left out where no figure reads it (a band above 1.0 GHz at VWLO whose
lower neighbour is too).

Each point is a separate transient from the DC point. A 2 mA, 150 ps pull on P1
starts the ring, and NSUM is tied to its DC value for half a cycle and released
over the next. The frequency comes from the VDD/2 crossings of P1, P2 and P3,
rising and falling, from 1.7 to 3.2 guessed cycles at 50 steps to the guessed
cycle. Against untied runs of 60 cycles at the same step it agrees to within
0.04 % up to band 22 and 0.06 % at band 31 (see the note on the NSUM tie). The
deck writes `osc_tuning.txt`, and
`benches/osc_figures.py` turns it into every judged figure and
`tuning_curves.png`. The 27 runs of the corners, their ends and the mismatch
samples took 1633 s of CPU, 60 s a run, and the plain tt point alone 54 s.

| figure | meaning |
|---|---|
| f_low_ghz, f_high_ghz | band 0 at VWLO and band 31 at VWHI |
| vwlo_v, vhold_v, vwhi_v | the bias block's levels at the run's supply, to 0.1 mV |
| overlap_min_pct | least of f(b, VWHI) - f(b+1, VWLO) over f(b, VWHI) - f(b, VWLO) |
| reach_steps_min | least of f(b, VWHI) - f(b, VHOLD) over f(b+1, VHOLD) - f(b, VHOLD), over the bands with f(b, VHOLD) below 1.0 GHz and f(b+1, VHOLD) above 0.5 GHz |
| band_lo, band_hi | the fastest band at or below 0.5 and 1.0 GHz at VHOLD (band 0 if none) |
| kvco_lo_mhz_per_v, kvco_hi_mhz_per_v | slope at the crossing of 0.5 and 1.0 GHz on those bands, from a parabola through the five nearest points |
| gain_ratio | 2 x kvco_lo / kvco_hi |
| power_mw | vco supply power at the 1.0 GHz lock point |

Since the window ends follow the supply, "the window top" of the f_high rows is
VWHI: 0.745 V at 1.14 V and 0.824 V at 1.26 V.
