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

The budget is set at 1.0 GHz in the narrow gear (N = 20, the kept band at its lock
point, sampling lag and divider delay included), as in the plan's "Jitter budget".
Each source reaches the output phase through its own closed-loop transfer.

| source | density | to the output |
|---|---|---|
| ring_white, ring_flicker, bias_path, fine_path | free-running S_phi (rad^2/Hz) from the noise bench | \|1/(1 + G)\|^2 |
| pump | (noise_a2_hz + flicker_a2/f) x 2 min_pulse / T (A^2/Hz) | \|2 pi Kvco Z/s / (1 + G)\|^2 |
| resistor | 4kTR at the corner's temperature (V^2/Hz) | \|2 pi Kvco/s x C1/(C1 + C2)/(1 + s R C1 C2/(C1 + C2)) / (1 + G)\|^2 |

The pump noise is cyclostationary. It only reaches the filter while a pump conducts, and
at lock the UP and DN pulses each last the least pulse, so we scale the density measured
with both pumps on by 2 min_pulse / T (1.6 % at 160 ps). Counting the two pulses apart
errs on the safe side.

The ring spectra are interpolated in log-log onto 4000 log-spaced offsets, and each
S_phi is integrated one-sided from 10 kHz to 25 MHz. A source's jitter is
sqrt(integral) / (2 pi f_out), the total is their rss, and a source's share is its
jitter squared over the total squared. `noise.plot_phase_noise` draws L(f) = S_phi/2 by
source.

## The plant

`plant.Plant` holds the PFD, the pumps, the filter, the ring, the dividers, the
indicator and the window comparators. Each `step()` runs from one REF rising edge to
the next with the logic's outputs held, and moves from event to event inside the
period. The events are the REF edge, each FB edge and the PFD's reset.

| part | how it is modelled |
|---|---|
| PFD | tri-state. REF sets UP, FB sets DN, both clear one least pulse after the later edge. HOLD keeps both reset |
| pumps | measured UP and DN magnitudes against VCTRL, held at the ends of the sweep. The wide gear adds the wide pump |
| filter | C1 node and VCTRL solved exactly for a constant pump current |
| ring | phase integrated with f(band, V(t)) by Simpson's rule on 2 ns sub-steps (0.5 ns with a pump on) |
| dividers | an FB edge every 2m ring cycles from the restart, plus the divider delay |
| LSI | VA rises at (charge - leak)/C_A while UP or DN is high and falls at leak/C_A otherwise, clamped to 0..v_clamp. CLR empties it |
| Schmitt | ACQ rises above v_high and falls below v_low. GEAR is FRCV when FRC is high, else ACQ |
| vwin | LO when VCTRL is below window_v[0], HI above window_v[1] |

Between events the pump current is taken at the middle of each sub-step, so the wide
pump's current falls off as it drives VCTRL into its compliance, and VCTRL stops where
the UP current dies (about 1.1 V). This is how the excursion past 1 V in the wide gear
is clipped. An FB edge is placed by a Newton step on the integrated phase. Against a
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
  the first period with RSTB high.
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
| pm_min_deg, bw_max_mhz | least phase margin and largest crossover over both gears, N = 10 and 20, and both window ends. Kvco is the kept band's slope just inside the window end, Icp the pumps' mean there |
| bw_narrow_mhz, bw_wide_mhz | crossover at N = 20 and the 1.0 GHz lock point (pm_narrow_deg and pm_wide_deg go with them) |
| gain_ratio | Icp Kvco / N at the N = 10 lock point over the same at the N = 20 lock point, narrow gear |
| jitter_ps | rss of the sources, with jitter_SOURCE_ps and share_SOURCE_pct |
| gear_step_ps | plant locked at 1.0 GHz in the forced wide gear for 3 us, then FRCV low: the largest change of phase error over the next 5 us |
| temp_span_low_c, temp_span_high_c | temperatures to which a 27 C calibration holds, that is, the N = 20 kept band's lock VCTRL (from ring.f_temp, straight between the measured temperatures) stays in the window. Not printed when f_temp is empty |
| lock_us | from the M write to the start of the last stretch within 100 ppm of 1.0 GHz (per-period mean f_vco). The stretch must reach the end of the run, last at least 10 us and end with the lock flag set |
| gear_changes | GEAR transitions after the M write |

lock_us and gear_changes come from the logic bench's cosim run. `figures.lock_trace_figures`
turns its per-period trace into them. `figures.print_cases` prints the table of loop
cases behind pm_min_deg and bw_max_mhz.

## Results at the corners

The model bench's figures at each corner, from `make model-params` (`signoff sim
signoff/robgear.toml model --corner tt,slow,fast`) on the schematics at commit
b35a956. Every figure is the model's, with its parameters measured on the schematic
at that corner, and the jitter is an estimate from .noise and the ring's ISF.

| figure | tt | slow | fast | row |
|---|---|---|---|---|
| pm_min_deg | 59.1 | 59.7 | 55.9 | at least 50 |
| bw_max_mhz | 2.28 | 1.84 | 2.49 | at most 5 |
| bw_narrow_mhz (pm_narrow_deg) | 0.561 (65.6) | 0.445 (65.9) | 0.649 (64.8) | 0.5 to 0.7 at tt |
| bw_wide_mhz (pm_wide_deg) | 2.23 (59.2) | 1.79 (60.8) | 2.55 (57.3) | 2.0 to 2.8 at tt |
| gain_ratio | 0.92 | 1.29 | 0.93 | 0.8 to 1.2 (project row) |
| jitter_ps | 7.60 | 9.82 | 6.04 | at most 12 (stretch 9) |
| ring white, ring flicker (ps) | 3.59, 5.28 | 4.61, 7.56 | 2.95, 3.76 | |
| bias path, fine path, bias block (ps) | 3.00, 1.28, 0.56 | 3.05, 1.37, 0.67 | 2.68, 1.14, 0.45 | |
| main pump, filter R (ps) | 1.17, 2.14 | 1.29, 2.18 | 0.99, 2.00 | |
| gear_step_ps | 29.6 | 23.8 | 33.6 | under 50 (stretch) |
| lock_us (gear_changes) | 5.14 (0) | 3.58 (2) | 4.84 (0) | at most 15 (at most 2) |
| temp_span_low_c, temp_span_high_c | -40, 104 | -40, 125 | -40, 125 | printed only |

The worst jitter is at slow, where the narrow loop is slowest (0.445 MHz) and the
ring's flicker is highest. There the ring's own line under the corner's loop is
8.9 ps, over the plan's 8 ps budget line, which the row `vco_noise_ring` judges under
the nominal loop (7.0 ps). The total still meets the 12 ps row with 2.2 ps to spare,
but not the 9 ps stretch row.

The loop gain at N = 10 is 1.29 times that at N = 20 at slow, where the ring's Kvco at
its N = 20 lock point falls to 170 MHz/V at the window top. Phase margin stays above
55 deg in every case, because C1/C2 is 30 and the wide gear's crossover stays under
2.6 MHz.

At tt and fast the loop acquires the search's release without the indicator tripping,
because the search leaves the ring within one band step and the phase restarts
aligned. At slow the indicator goes wide once and returns.

A calibration at 27 C holds at tt up to 104 C: above it the N = 20 lock point leaves
the window, loss of lock is flagged and the search runs again (the logic bench's
drift case shows the relock).

## Tests

tests/test_equations.py, tests/test_noise_budget.py, tests/test_plant.py and
tests/test_figures.py check the model against answers worked out by hand in their
docstrings, for example a loop with its zero and pole at 100 and 900 kHz whose crossover
is 300 kHz at 53.13 deg, a ring of a/f^2 under a loop of negligible gain, and the
indicator tripping in the 1102nd period at 4 % over its threshold duty. Run them with
`python3 -m pytest -q tests/test_equations.py tests/test_noise_budget.py tests/test_plant.py tests/test_figures.py`.
