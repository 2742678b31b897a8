# vco_noise: phase noise and jitter of the ring

The jitter rows of the plan's "Jitter budget" give the ring's own devices 8 ps and the
VCO's bias and fine path 3 ps at 1.0 GHz in the narrow gear. ngspice has no periodic
noise analysis and its devices are silent in transient, so the deck `vco_noise`
estimates both lines from two kinds of simulation: the ring's impulse sensitivity
function (ISF) from small charge kicks in one transient, and `.noise` with the ring
frozen at points of its cycle. The deck is `benches/vco_noise.sp` and the arithmetic
is in `benches/vco_noise.py`, which the tests in `tests/test_vco_noise.py` check
against hand-worked cases.

The deck runs inside the model bench (`python3 -m model.bench model`), which takes
the spectra of each source from it for the model's jitter budget. The rows
`vco_noise_ring` and `vco_noise_bias` read `model.ring_jitter_ps` and
`model.bias_jitter_ps` from that budget, under the corner's own narrow loop at
N = 20 (see the model's page). The model bench also prints both lines under the
nominal loop below, as `nominal_ring_jitter_ps` and `nominal_bias_jitter_ps`, and
writes each device's jitter under the corner's loop to `vco_noise_devices.txt`. The
post script still runs the arithmetic under the nominal loop on a run folder of the
deck alone. The tables in this page come from the deck's own bench runs before it
moved into the model bench, so every jitter in them is under the nominal loop.

## Operating point

The deck holds three copies of the vco with the same band code and VCTRL: `xring`,
the reference that is never kicked, and `xkick1` and `xkick2`, which take the kicks.
Each copy has its own bias block, its own 1 kOhm VCTRL source with C2 (0.95 pF), and
its own vco_buf with two inverter loads. A shared bias core couples the rings enough
to spoil the kick readings (see the note on ring coupling).

The band and VCTRL are found as the loop finds them. The band search keeps the fastest
band still slow at VHOLD = 0.45 V, trying three bands a run (two bits), so five bits
take three short runs. The kept band is then run at 0.45, 0.60 and 0.75 V, and secant
steps find the VCTRL for 1.0 GHz within 0.1 %. The last of these runs also steps the
current into NSUM of the two kicked rings by about plus and minus 10 mV, which gives
df/dV(NSUM) from their frequencies and mean NSUM voltages.

## ISF from charge kicks

Each kicked ring gets 32 current pulses into P1, one every 2 + 1/32 cycles, so the
kicks walk once round the cycle. The pulses carry 0.3 % (`xkick1`) and 0.6 %
(`xkick2`) of the node charge estimate I_ring / (3 f), about 1.5 and 3 fC. Between
two kicks we take the mean offset of all six edges a cycle (P1, P2 and P3, rising and
falling) against the reference ring, from 0.8 cycle after a kick to 0.1 cycle before
the next. The step of that offset over a kick is the kick's phase shift, and

    g(x) = delta_phi / delta_q        (rad/C)
    Gamma(x) = q_max * g(x)

where the phase x is counted from the kicked ring's own rising P1 crossing of VDD/2
just before the kick. Reading x from the reference ring instead misplaces the kicks by
the phase the ring has already gathered, which matters on the ISF's steep edges. A
positive g means that added charge advances the edges.

q_max is P1's mean small-signal capacitance over the cycle (an `.ac` at each bias
point with P2 and P3 held) times P1's swing. It only normalises Gamma for reporting,
because the noise arithmetic uses g directly.

The three stages are alike, so only P1 is kicked. The ISF of P2 and P3 is P1's shifted
by their measured rising-edge delays (2/3 and 1/3 of a cycle in the first-cut ring).
The two kick sizes must agree. `isf_linearity_pct` is the larger of the rms and dc
differences of their Gamma, in % of the rms, and the post script stops with an error
above 10 %.

## Device noise at the cycle's bias points

The reference ring's last cycle of the kick run is cut into 24 even points. At each
point P1, P2 and P3 are held through 1 mOhm at the transient's voltages, NSUM is held
at its DC value, and three `.noise` runs read each device's noise current into each
node through a CCVS on the holding source. These runs feed the ISF route below. Every
device's output is split by source: flicker (PSP's `flicker`, the resistors' `1/f`)
and white (everything else).

At two of the points NSUM is released and a `.noise` run on v(NSUM) gives the bias
route. NSUM's noise does not depend on the ring's phase (the two runs agree within
0.1 %).

The routes add up, with one-sided densities, f the offset and the mean taken over the
24 points:

| part | S_phi(f) in rad^2/Hz |
|---|---|
| white, ISF route | mean[ (sum over nodes of abs(g_k) sqrt(S_white,k))^2 ] / (2 pi f)^2 |
| flicker, ISF route | ( sum over nodes of abs(mean[ g_k sqrt(S_flicker,k(f)) ]) )^2 / (2 pi f)^2 |
| bias route | (df/dV_NSUM)^2 S_v,NSUM(f) / f^2 |

The white part uses the mean of (Gamma x noise)^2 and the flicker part the square of
the cycle mean of Gamma x modulation, each device on its own because the devices are
independent. A device that feeds more than one node is added in amplitude, which is
the worst case. In the first-cut ring every stage device feeds only its own output.

The phase noise is the single-sideband L(f) = S_phi(f) / 2 in dBc/Hz. The jitter is

    sigma_t = sqrt( integral of |1 - H(f)|^2 S_phi(f) df, 10 kHz to 25 MHz ) / (2 pi f0)

with the nominal narrow loop at 1.0 GHz: Icp 6.0 uA, R 38 kOhm, C1 28 pF, C2 0.95 pF,
Kvco 330 MHz/V, N 20, fref 50 MHz and the PFD's half-period sampling lag,

    G(s) = Icp Kvco Z(s) exp(-s / (2 fref)) / (N s)
    Z(s) = (1 + s R C1) / ( s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)) )
    1 - H = 1 / (1 + G)

which crosses over at 0.59 MHz. The corner's own loop gain is the model's business.

## Device groups

The groups come from subckt vco in the netlist that signoff hands the bench.

| group | devices in subckt vco | rows |
|---|---|---|
| ring | every device of each vco_stage instance (XST1 to XST3) | `vco_noise_ring` |
| fine path | every instance whose name starts with XF | `vco_noise_bias` |
| bias path | every other device | `vco_noise_bias` |
| bias block | the bias cell that feeds IB_VCO, outside the vco | none, printed only |

Each group is counted through both routes. With NSUM held, the bias and fine devices
reach the ring nodes only through paths that bypass NSUM, and that is what the ISF
route counts for them. The first-cut ring has no XF instance yet, so its fine path
(XMV, XRV, XMF, XMF2) counts as bias path and `fine_path_jitter_ps` reads 0. The loop
filter's noise on VCTRL is not part of this bench.

## What is estimated

Every figure here is an estimate. The devices' noise comes from `.noise` at frozen
bias points, so the internal tail nodes of the stages (not held) pass noise with their
DC transfer and their capacitance is ignored. The ISF is measured on P1 alone and
copied to P2 and P3. The bias route assumes the ring follows NSUM quasi-statically up
to 25 MHz, with df/dV(NSUM) from a DC step. Flicker upconversion rests on the ISF's
dc part at each point of the cycle. In this page's tables the loop is the nominal
one at every corner.

The sampling is fine enough for these figures. In the tt run of the first-cut ring,
either half of the 24 bias points moves the ring's white coefficient by up to 2.6 %
and its flicker by 0.6 %, and a kick run at 200 steps a cycle gives a Gamma rms 0.7 %
and a dc 2.6 % away from the 100 steps a cycle used.

## Figures

| figure | meaning |
|---|---|
| `ring_jitter_ps` | ring white and flicker together (the row `vco_noise_ring`, at most 8 ps, takes the model's figure under the corner's loop) |
| `bias_jitter_ps` | bias and fine path together (the row `vco_noise_bias`, at most 3 ps, takes the model's figure under the corner's loop) |
| `ring_white_jitter_ps`, `ring_flicker_jitter_ps`, `bias_path_jitter_ps`, `fine_path_jitter_ps` | each source alone |
| `total_jitter_ps` | the four sources together |
| `bias_block_jitter_ps` | the bias cell's noise through IB_VCO, in no row |
| `share_*_pct` | each source's share of the total's variance |
| `pn_100k_dbc`, `pn_1m_dbc` | free-running L(f) of the four sources together, and `pn_*_<source>_dbc` by source |
| `isf_rms`, `isf_dc` | Gamma's rms and mean over the cycle (small kicks; `_large` for the others) |
| `q_max_fc`, `kick_fc` | the normalising charge and the small kick |
| `isf_linearity_pct` | agreement of the two kick sizes |
| `dfdv_nsum_mhz_per_mv` | frequency against NSUM at the lock point |

The run folder also holds `phase_noise.png` (L(f) by source, free-running and in the
loop) and `vco_noise_devices.txt` (each device's jitter by route and its nets,
largest first, with the loop in the first line).

## Results

From `signoff sim signoff/robgear.toml vco_noise --corner slow,tt,fast` on the
schematic of the second-pass ring (wire-load estimates, no layout).

| figure | tt | slow | fast |
|---|---|---|---|
| band, VCTRL (V) | 16, 0.474 | 18, 0.495 | 15, 0.498 |
| df/dV(NSUM) (MHz/mV) | 6.58 | 4.20 | 8.41 |
| q_max (fC) | 675 | 619 | 754 |
| Gamma rms, dc | 2.13, -0.42 | 2.25, -0.21 | 2.08, -0.62 |
| kick linearity (%) | 0.4 | 0.7 | 1.6 |
| L(100 kHz), L(1 MHz) (dBc/Hz) | -70.1, -97.1 | -69.3, -96.4 | -71.3, -98.1 |
| ring white (ps) | 3.49 | 4.01 | 3.07 |
| ring flicker (ps) | 5.02 | 5.74 | 4.17 |
| bias path (ps) | 2.88 | 2.49 | 2.88 |
| fine path (ps) | 1.23 | 1.14 | 1.21 |
| ring, row at most 8 (ps) | 6.12 | 7.01 | 5.18 |
| bias and fine path, row at most 3 (ps) | 3.14 | 2.74 | 3.12 |
| total (ps) | 6.88 | 7.53 | 6.05 |
| bias block, in no row (ps) | 0.52 | 0.43 | 0.56 |

The ring row is met at every corner. The bias row is met at slow and missed by
5 % at tt and 4 % at fast. At fast the largest parts are the three sum diodes
XMD3, XMD2 and XMD (1.33, 1.17 and 0.97 ps), the B3 leg XML4 (1.05 ps), the
floor leg XML0 (0.80 ps) and the filter resistor XRF (0.74 ps). At tt and slow
the B4 leg XML5 leads (1.51 and 1.31 ps), because the bands kept for 1.0 GHz
there (16 and 18) have B4 on.

The three runs took 379 s of CPU together, about 126 s each (user and system
time of ngspice and the post script).
