# dcc: thin duty margin under mismatch at the hot crossing

At ff, 125 C, 1.14 V with best-case passives the corrector held dcc_duty_mismatch with
51.86 % against the row's 52 % (sample 6, 0.5 GHz, 60 % input), and at ss, -40 C, 1.14 V
with worst-case passives with 51.43 %. The first is less than a tenth of the row's span
inside it, and the second only 0.17 % more. The nominal run at the hot crossing already
read 51.09 % for the 60 % input and 49.78 % for the 40 % input at 0.5 GHz.

## Cause

Two things add up at the hot crossing. The first is the integrator's gain. A DC sweep of
the integrator with VD held and SENSE swept gives a gain from SENSE to VD of only 26 there
(40 at ss, -40 C), because the outputs' conductance is high at 125 C and ff. Run open loop
at 0.5 GHz, the 60 % input needs VD at 0.26 V and the 40 % input 0.505 V. At those points
the integrator needs an input error of +0.93 % and -0.30 % of duty, and at VD = REF it
still has +0.15 % from the mirror's drain voltage. The same low gain turns the adjuster's
own mismatch into duty error, since each sample needs VD somewhere else.

The second is mismatch in the sense path. A 40-sample DC Monte Carlo of the integrator at
the hot crossing, with the mismatch of one group of devices at a time, gave these
sigmas of the input error in duty.

| devices with mismatch | before (%) | after (%) |
|---|---|---|
| all | 0.36 | 0.16 |
| the two dividers | 0.23 | 0.065 |
| input pair | 0.13 | 0.062 |
| mirror and its degeneration | 0.11 | 0.079 |

The dividers' 0.5 um by 29 um rppd units have 0.56 % sigma each, and REF's tap at a third
makes its divider the most sensitive. The same DC sweep on the bench's own sample 6 deck
gives an input error of +1.08 % against +0.15 % nominal. In that sample XRr_bot drew
+2.1 sigma of sheet resistance and XRr_top2 -2.5 sigma.

## Fix

- Every divider unit is 1.5 um by 87 um (0.16 % sigma a unit, same 15 kOhm).
- The integrator's pair is 32 um by 1 um in one finger, which raises the gain from SENSE
  to VD at the hot crossing from 26 to 39 and halves its threshold mismatch. Cint grew
  from 28 to 31 um square to keep the loop's crossover, and Cavg went from 13 to 11 um
  square, since the wider gates now carry part of AVG's 3 ns.
- XRs_top is 85.4 um long, 1.8 % short, so that AVG = REF with the mean of CLK_SER at
  49.7 % of VDD. Before, the mean of the two inputs' results sat 0.11 to 0.48 % above
  50 % at the corners and these two crossings, from the unequal rise and fall at the
  flip-flops and the integrator's own offset.

Schematic, from `signoff sim signoff/robgear.toml dcc --corner tt --samples 10 -j 2`,
`--corner slow,fast --samples 0`, `--corner slow --at temp=-40 --samples 10` and
`--corner fast --at temp=125 --at vdd=1.14 --samples 10`. The last two rows come from a
scratch copy of the configuration whose slow and fast corners carry the other passives.
Each cell gives both inputs at both rates.

| case | nominal before (%) | 10 samples before (%) | nominal after (%) | 10 samples after (%) |
|---|---|---|---|---|
| tt | 50.12 to 50.43 | 49.70 to 51.34 | 49.92 to 50.14 | 49.69 to 50.44 |
| slow | 50.20 to 50.75 | | 49.92 to 50.24 | |
| fast | 50.01 to 50.29 | | 49.82 to 50.03 | |
| ss, -40 C, 1.14 V, wcs | 50.32 to 50.50 | 49.92 to 51.43 | 50.04 to 50.16 | 49.84 to 50.51 |
| ff, 125 C, 1.14 V, bcs | 49.78 to 51.09 | 49.36 to 51.86 | 49.69 to 50.59 | 49.49 to 51.14 |
| ff, -40 C, 1.26 V, wcs | 49.99 to 50.18 | | 49.78 to 49.91 | |
| ss, 125 C, 1.14 V, bcs | 50.30 to 51.20 | | 50.02 to 50.66 | |

The corrector's currents did not change, and power_mw moved by under 0.001 mW. The
slowest nominal corner case settles in 0.128 us against 0.112 us before, and the slowest
sample at the hot crossing in 0.144 us against 0.160 us. The wider pair slews VD more
slowly at start-up, so the tt and slow, fast commands take 648 and 139 CPU seconds
against 596 and 113 before on the same machine (643 windows of eight cycles against 571).
The corrector's capacitor nodes keep their names (AVG, REF, VD), and AVG still settles at
VDD/3, which now stands for a CLK_SER mean of 49.7 % of VDD rather than 50 %.

## What did not work

- The larger units and the short top unit alone, with the 8 um pair, gave 49.20 to
  51.49 % at the hot crossing. The gain of 26 still turned the adjuster's mismatch into
  up to 0.7 % of duty.
- A two-stage Miller integrator (an NMOS stage after the pair, a nulling rppd in series
  with Cint) gave 49.82 to 50.72 % at the hot crossing. At ss, -40 C its first stage sat
  at a rail in the operating point, because the bench presets only VD and AVG. VD then
  stepped at the start, the output stopped toggling for up to four windows and 11 of 20
  runs gave no figure. One sample at 1 GHz also kept wandering by 0.13 % and never
  settled.
- A 48 um pair with Cint at 34 um gave 49.54 to 51.03 % at the hot crossing, but a
  nominal set of tt, slow, fast and the hot crossing took 239 windows against 186 before.
  The 32 um pair takes 210.
- As four fingers, the pair's threshold is lower and its tail node falls by 0.11 V at ff,
  125 C. VD then loses the top of its range, and the input error at VD = 0.55 V grows
  from -0.6 % to -1.8 %.
