# The loop model

The model describes robgear's loop with the numbers that the block benches measure at a
corner, gathered in one params dict. It has three parts. The equations give the loop's
crossover, phase margin and noise transfers in the frequency domain. The noise budget
turns the measured spectra into jitter by source. The plant steps the analog side of
the loop in time, one reference period a call, so that the logic's RTL can be run
around it. The model bench (`python3 -m model.bench model`) reads its figures from
`model.figures`.

## The loop

robgear is a type-II third-order charge-pump loop. We count phase in radians and Kvco
in Hz/V, so the PFD's gain Icp/(2 pi) and the ring's 2 pi Kvco/s leave

    G(s) = Icp Kvco Z(s) / (N s) x exp(-s T/2) x exp(-s tau)
    Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))

T = 1/fref is the reference period and tau the divider delay. The PFD samples once a
period, which costs about half a period of delay, so the sampling lag takes
pi fc / fref of phase at the crossover fc (2 deg in the narrow gear at 0.6 MHz, 8.6 deg
in the wide gear at 2.4 MHz). Both lags change only the phase, never |G|, so they
leave fc where it is. `equations.crossover_hz` finds |G| = 1 by bisection, and
`equations.phase_margin_deg` adds up the phase term by term at fc, so it never wraps.

Icp is the mean of the measured UP and DN currents at the VCTRL in question. In the
wide gear the wide pump adds its own UP and DN current to the main pump's, and the zero
resistor becomes r_wide_ohm (R in parallel with R/3 and the switch). `equations.gear_loop`
does this, and `equations.loop_at` builds a whole loop for N, a gear and a VCTRL (the
lock point unless told otherwise).

C2 is every capacitance on VCTRL, not the filter's capacitor alone. The model bench
measures the filter with the bias block, both pumps (UP and DN low, as between pulses
in lock), vwin and the ring (band 16) on VCTRL at 0.6 V. At tt with the extracted ring
the filter's own 0.99 pF grows to 1.47 pF: the ring's fine-path input adds 0.39 pF, the
pumps 0.06 pF and vwin 0.03 pF. The ring's share hardly moves with band or VCTRL up to
0.74 V, and rises to 0.46 pF at the window top, where the fine-path device nears the
edge of saturation. The loop bench's settling runs give their behavioural ring the
transistor ring's input capacitance, measured alone at the same point, so the plant
and those runs carry the same load.

## The ring table

Every use of the ring's frequency goes through `plant.ring_frequency(params, band,
vctrl, scale)`. The ring points hold the search runs at VHOLD, full curves from 0.30 to
1.10 V of the bands kept for N = 10 and N = 20, and bands 0 and 31 at the window ends.
Because Kvco is proportional to f_out by design, we split f into a level and a shape.

- The shape of a band is f(V)/f(VHOLD) of the nearest band with a full curve (three
  voltages or more). It is linear between the points and extended straight past them,
  but never below 0 Hz.
- The level of a band is its own point at VHOLD where there is one, so the search bands
  are exact at VHOLD. A band with points only elsewhere (band 0 and 31) is scaled onto
  the shape by the geometric mean of its points, so a single point is met exactly. A
  band without points lies on a straight line in band through its neighbours' levels.

For example, in the hand-written params band 20 has only its search point, 846.65 MHz
at 0.45 V. At 0.70 V it takes band 23's shape, 1.06875 times that, which gives 904.9 MHz.

## Noise budget

The budget is set at 1.0 GHz in the narrow gear (N = 20, sampling lag and divider
delay included), as in the plan's "Jitter budget", and worked at three places of the
kept band: its lock point and just inside both window ends, where Kvco is taken as
the loop cases take it. After calibration the band never steps in lock, so drift may
leave VCTRL anywhere in the window, and jitter_ps is the worst of the three. The
ring's free-running spectra are those measured at the lock point at every place,
since the ring still runs at 1.0 GHz when drift has moved VCTRL. Only the loop moves.
Each source reaches the output phase through its own closed-loop transfer.

| source | density | to the output |
|---|---|---|
| ring_white, ring_flicker, bias_path, fine_path, bias_block | free-running S_phi (rad^2/Hz) from the noise bench | \|1/(1 + G)\|^2 |
| pump | D noise_a2_hz + D^2 flicker_a2/f, with D = min_pulse / T (A^2/Hz) | \|2 pi Kvco Z/s / (1 + G)\|^2 |
| resistor | 4kTR at the corner's temperature (V^2/Hz) | \|2 pi Kvco/s x C1/(C1 + C2)/(1 + s R C1 C2/(C1 + C2)) / (1 + G)\|^2 |

The pump noise is cyclostationary. The pump bench measures noise_a2_hz and flicker_a2
with UP and DN on together, and at lock both pulses last the least pulse and overlap, so
the pump conducts for a share D = min_pulse / T of each period (0.8 % at 160 ps). The
white part reaches the filter in proportion to D. A flicker source switched on and off
with duty D keeps D^2 of its content at offsets far below fref, so the flicker part
scales by D^2.

The ring spectra are interpolated in log-log onto 4000 log-spaced offsets, and each
S_phi is integrated one-sided from 10 kHz to 25 MHz. A source's jitter is
sqrt(integral) / (2 pi f_out), the total is their rss, and a source's share is its
jitter squared over the total squared. `noise.plot_phase_noise` draws L(f) = S_phi/2 by
source.

### The ring's rows

The rows vco_noise_ring and vco_noise_bias read ring_jitter_ps (ring_white and
ring_flicker together) and bias_jitter_ps (bias_path and fine_path together) from this
budget, so they are judged under the corner's own narrow loop at N = 20, each at the
worst of the three places (ring_jitter_vctrl_v and bias_jitter_vctrl_v say where). bias_block_jitter_ps goes with them and is in no row. The model bench also
prints the three under the vco_noise bench's nominal loop (6 uA, 330 MHz/V, no divider
delay) as nominal_ring_jitter_ps, nominal_bias_jitter_ps and
nominal_bias_block_jitter_ps, for comparison. It writes each vco device's jitter under
the corner's loop at the ring line's worst place to vco_noise_devices.txt in its run folder, largest first, with the
device's nets and with the loop in the first line. Its log lists the four largest
devices of each row.

### What the budget leaves out

The budget counts the ring, its bias, the main pump and the filter resistor. The output
path (vco_buf, dcc and clkbuf), the PFD and the dividers are not in it, and neither is
the reference. The reference clock's own phase noise is the user's. The loop passes it
to the output within its bandwidth, 26 dB up (N = 20), and the jitter rows assume a
clean reference. The PFD's REF input is a CMOS gate, so a slow REF edge adds the gate's
noise over the edge's slew, and that too counts as the reference's.

We estimated the output path once at tt with ngspice, outside any bench, on the
schematics of bias, vco_buf, div2_tspc, dcc and clkbuf. In a transient of 400 ns
(`tran 5p 400n`) a 1 GHz pulse with 50 ps edges drives them from the ring node through
100 Ohm, with the serializer load on CLK_SER, as in the loop bench's corrector run. It
gives each node's slew at VDD/2 and the corrector's settled VD (0.411 V, CLK_SER duty
50.3 %). Then, with the ring node at a rail, VD held and each node in turn held at VDD/2
through 1 mOhm, `op` gives the current I of the devices that pull the node and `.noise`
(1 kHz to 30 GHz) their noise current S_i into it. An edge takes tau = (VDD/2)/slew to
reach VDD/2 and moves by tau/I times the noise charge. Noise below 25 MHz therefore
enters the band as (tau/I)^2 S_i(f), and noise near each multiple k f0 of 1 GHz folds
into it with the weight sinc^2(k f0 tau), where sinc(x) = sin(pi x)/(pi x). We took the
corrector's integrator apart. Its noise current into VD over its transconductance from
SENSE (29.4 uA/V) is a noise voltage on SENSE, which moves the duty by that voltage over
VDD, and we put the whole move on one edge over the whole band, which is more than the
corrector's loop passes.

| part of the output path | rising CLK_SER edge (ps) | falling edge (ps) |
|---|---|---|
| vco_buf | 0.01 | 0.02 |
| dcc, slew-limited ramp | 0.19 | 0.27 |
| dcc, slicer and buffers | 0.06 | 0.05 |
| clkbuf | 0.04 | 0.04 |
| dcc, integrator (at most) | 0.25 | 0.25 |
| together | 0.32 | 0.37 |

The ramp leads because its edge is slow and starved (27 to 37 uA over about 100 ps).
The PFD and the dividers put about ten small gates between the REF and FB pins and the
pumps. Each small inverter of the output path adds 20 to 40 fs in the band, and at the
PFD's 50 MHz the loop passes about a fifth of a white edge jitter's rms (|H|^2 has a
noise bandwidth of 1.17 MHz at tt) and the slow part within its bandwidth, so by hand we put
them at about 0.1 ps together. Added in rss to a total of 7.5 ps, the output path and
these gates move it by about 0.01 ps. jitter_ps does not include them.

## The plant

`plant.Plant` holds the PFD, the pumps, the filter, the ring, the dividers, the
indicator and the window comparators. Each `step()` runs from one REF rising edge to
the next with the logic's outputs held, and moves from event to event inside the
period. The events are the REF edge, each FB edge and the PFD's reset.

| part | how it is modelled |
|---|---|
| PFD | tri-state. REF sets UP, FB sets DN, both clear one least pulse after the later edge. HOLD keeps both reset |
| pumps | measured UP and DN magnitudes against VCTRL from 0 V to VDD, zero past the sweep. The wide gear adds the wide pump |
| filter | C1 node and VCTRL solved exactly for a constant pump current |
| ring | phase integrated with f(band, V(t)) by Simpson's rule on 2 ns sub-steps (0.5 ns with a pump on) |
| dividers | an FB edge every 2m ring cycles, plus the divider delay. After RSTB rises the first edge comes as the model bench's divider run measured it (divider.first_cycles, at the mean RSTB phase unless told otherwise) |
| LSI | VA rises at (charge - leak)/C_A while UP or DN is high and falls at leak/C_A otherwise, clamped to 0..v_clamp. CLR empties it |
| Schmitt | ACQ rises above v_high and falls below v_low. GEAR is FRCV when FRC is high, else ACQ |
| vwin | LO when VCTRL is below window_v[0], HI above window_v[1] |

Between events the pump current is taken at the middle of each sub-step, so the wide
pump's current falls off as it drives VCTRL into its compliance, and VCTRL stops where
the UP current dies (about 1.1 V). This is how the excursion past 1 V in the wide gear
is clipped. VCTRL and the C1 node are held within 0..VDD, and the ring's curves hold
their measured end values past 0.3 and 1.1 V, so a band that cannot reach its target
leaves VCTRL at a rail rather than past it. An FB edge is placed by a Newton step on the integrated phase. Against a
forty times finer integration the edges agree within 1 ps even in the wide gear with
3 ns of phase error.

The filter has two states. The charge on C1 + C2 grows with the pump current, and the
voltage across R relaxes towards Icp R C1/(C1 + C2) with tau = R C1 C2/(C1 + C2),
35 ns in the narrow gear. A short pulse therefore lands on C2 first. For example, UP
alone for 1 ns at 6 uA lifts VCTRL by 3.70 mV and the C1 node by only 0.09 mV at the end
of that period.

A few things behave as the circuit does rather than as one might expect:

- The REF edge on which HOLD is released is missed by the PFD. HOLD falls a
  clock-to-output after the edge, so the PFD is still reset when the edge arrives. When
  the dividers restart on that same edge, the first FB edge comes a little after the next
  REF edge and the loop starts with a small UP pulse. When the dividers already run
  during HOLD, an FB edge that arrives first sets DN for most of a period.
- With RSTB low the dividers hold and give no FB edge. They count from the REF edge of
  the first period with RSTB high, and the first FB edge comes about N + 0.3 ring
  cycles later at the target (div5to10's reset holds the state just after an FB edge),
  so a release from HOLD puts it about half a ring cycle after the next REF edge. The
  figures release_error_nN_ns give that first comparison's phase error with the ring
  on N's kept band at VHOLD.
- The band search's race is `plant.race_fast`: a ring at f is called fast when
  (first_cycles + 15 N)/f < 16/fref, the 16th FB edge before the 16th REF edge. The
  model bench's own search on the transistor ring uses the same rule with the divider
  run's first edge, so the bands kept in params are the RTL's.
- When GEAR goes from wide to narrow, filter.gear_step_v is added to VCTRL (the switch's
  charge on C2).
- ring_scale multiplies every ring frequency and can be changed between steps.

A step costs about 0.1 to 0.25 ms of CPU when locked or held, and up to about 0.85 ms
while the wide pump is on for most of the period.

The plant starts at a REF edge, locked at the kept band's lock point unless band or
vctrl are given. phase_s puts the first FB edge that many seconds after the REF edge
(negative means early). The model bench starts it from the phase and frequency offset
of the transistor run's first FB periods.

## Figures

| figure | definition |
|---|---|
| pm_min_deg, bw_max_mhz | least phase margin and largest crossover over both gears, every N (10 to 20 in steps of 2) and both window ends. Kvco is each N's kept band's slope just inside the window end, Icp the pumps' mean there |
| bw_narrow_mhz, bw_wide_mhz | crossover at N = 20 and the 1.0 GHz lock point (pm_narrow_deg and pm_wide_deg go with them) |
| gain_ratio | Icp Kvco / N at the N = 10 lock point over the same at the N = 20 lock point, narrow gear |
| jitter_ps | rss of the sources at the worst of the N = 20 lock point and both window ends (jitter_worst_vctrl_v), with jitter_SOURCE_ps and share_SOURCE_pct there; jitter_low_ps, jitter_lock_ps and jitter_high_ps give each place |
| bw_narrow_window_mhz | least narrow crossover at N = 20 over the same three places (bw_narrow_low_mhz, bw_narrow_lock_mhz, bw_narrow_high_mhz) |
| gear_step_ps | plant locked at 1.0 GHz in the forced wide gear for 3 us, then FRCV low: the largest change of phase error over the next 5 us |
| temp_span_low_c, temp_span_high_c | temperatures to which a 27 C calibration holds, that is, the N = 20 kept band's lock VCTRL (from ring.f_temp, straight between the measured temperatures) stays in the window. Not printed when f_temp is empty |
| lock_us | the worst of the N steps of the lock-time run (lock_worst_from, lock_worst_to): from the M write to the start of the last stretch within 100 ppm of the new target (per-period mean f_vco). The stretch must reach the end of the step, last at least 10 us and end with the lock flag set. Each step's own figure is lock_A_to_B_us |
| gear_changes | the most GEAR transitions in any step after its M write (gear_changes_A_to_B each) |
| decision_nN_pct | ring frequency over N x fref, less one, at which the RTL's race turns fast on the search's first trial band, bisected with the RTL in the loop, for the earliest and the latest first FB edge over the RSTB phases (decision_nN_early_pct, decision_nN_late_pct); the figure is the one further from zero. N = 10 and 20 |
| release_error_nN_ns | FB edge less REF edge at the PFD's first comparison after a release from HOLD, N's kept band at VHOLD, every N |

lock_us and gear_changes come from the model bench's cosim run of the RTL around the
plant: a cold start at N = 10, then M writes that step N from 10 to 20, back to 10, and
up and down through every N by one step, each run until settled. decision_nN_pct comes
from a second cosim run. `figures.lock_trace_figures`
turns its per-period trace into them. `figures.print_cases` prints the table of loop
cases behind pm_min_deg and bw_max_mhz.

## Results at the corners

The model bench's figures at each corner, from `make model-params` (`signoff sim
signoff/robgear.toml model --corner tt,slow,fast`) on the work tree of an earlier
commit, when the jitter rows were read at the lock point alone, with the drawn ring extracted and every other block on its schematic. Every
figure is the model's, its parameters measured at that corner, and the jitter is an
estimate from .noise and the ring's ISF. The parameters are the files in
model/params.

| figure | tt | slow | fast | row |
|---|---|---|---|---|
| pm_min_deg | 55.6 | 56.5 | 52.3 | at least 50 |
| bw_max_mhz | 2.44 | 1.94 | 2.42 | at most 5 |
| bw_narrow_mhz (pm_narrow_deg) | 0.568 (62.4) | 0.395 (62.4) | 0.613 (61.3) | 0.5 to 0.7 at tt |
| bw_wide_mhz (pm_wide_deg) | 2.26 (56.1) | 1.59 (58.0) | 2.41 (54.4) | 2.0 to 2.8 at tt |
| gain_ratio | 0.82 | 1.50 | 1.04 | 0.8 to 1.2 (project row, listed as open) |
| jitter_ps | 7.47 | 10.28 | 6.39 | at most 12 (stretch 9) |
| ring_jitter_ps, bias_jitter_ps | 6.39, 3.07 | 9.55, 3.04 | 5.30, 2.91 | at most 8 and 3 (project rows, listed as open) |
| ring white, ring flicker (ps) | 3.63, 5.26 | 4.36, 8.50 | 3.31, 4.14 | |
| bias path, fine path, bias block (ps) | 2.79, 1.28, 0.50 | 2.74, 1.31, 0.66 | 2.64, 1.22, 0.41 | |
| main pump, filter R (ps) | 0.70, 2.18 | 0.74, 2.07 | 0.57, 1.96 | |
| gear_step_ps | 28.7 | 20.0 | 30.7 | under 50 (stretch) |
| lock_us, worst step (gear_changes) | 4.86, N 16 to 14 (2) | 5.58, N 16 to 18 (2) | 4.22, N 16 to 14 (2) | at most 15 (at most 2) |
| decision_n10_pct, decision_n20_pct | +0.42, +0.28 | +0.46, +0.32 | +0.39, +0.26 | within 0.5 (project rows) |
| release_error_n10_ns, release_error_n20_ns | 1.23, 0.83 | 1.23, 0.85 | 0.59, 1.27 | printed only |
| temp_span_low_c, temp_span_high_c | -40, 125 | -40, 125 | -40, 125 | printed only |

The worst jitter is at slow, where the narrow loop is slowest (0.395 MHz, with C2
carrying every load on VCTRL) and the ring's flicker is highest. There the ring's own
line is 9.55 ps under the corner's loop, over its 8 ps row, and the total meets the
12 ps row with 1.7 ps to spare but not the 9 ps stretch row. The stages' PMOS devices
carry most of it (5.2 ps each at slow).

The loop gain at N = 10 is 1.50 times that at N = 20 at slow, where the ring's Kvco at
its N = 20 lock point is 211 MHz/V. Phase margin stays above 52 deg over every N,
both gears and both window ends, because C1/C2 is about 19 and the wide gear's
crossover stays under 2.5 MHz.

The search's decision lies 0.26 to 0.46 % above the target with the divider's latest
first edge, and the first comparison after a release from HOLD finds FB 0.6 to 1.8 ns
behind REF over every N, because the kept band runs a little slow at VHOLD.

## Tests

tests/test_equations.py, tests/test_noise_budget.py, tests/test_plant.py and
tests/test_figures.py check the model against answers worked out by hand in their
docstrings, for example a loop with its zero and pole at 100 and 900 kHz whose crossover
is 300 kHz at 53.13 deg, a ring of a/f^2 under a loop of negligible gain, and the
indicator tripping in the 1102nd period at 4 % over its threshold duty. Run them with
`python3 -m pytest -q tests/test_equations.py tests/test_noise_budget.py tests/test_plant.py tests/test_figures.py`.
