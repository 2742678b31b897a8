# Loop: the static phase error read the step's tail

static_phase_error was the mean of |FB edge - REF edge| over cycles 100 to 150 of
the settling run, 50 cycles that began 2 us after the 1 ns phase step. The filter's
zero has a time constant of 1.1 to 1.3 us and the narrow loop returns from its
overshoot along it, so that window still held most of the step's tail. The CI run of
ce12c2c read 48.7, 120.6 and 37.4 ps at tt, slow and fast, and loop_lock 49, 90 and
41 ppm, figures of the settling loop rather than of the settled one. A mean of
magnitudes also let a real offset of one sign hide under a tail of the other.

The settling runs now last 320 cycles (6.4 us), and the rows read the last 50. The
offset is the signed mean of FB's edge less REF's there, the lock error is FB's mean
frequency over the same edges, and the new row static_phase_drift holds the offset's
drift across the window (a straight line fitted to the 50 offsets) under 5 ps at
both N. At 320 cycles the tt run gives an offset of -20.2 ps (FB early) with a drift
of 0.03 ps, and 0.08 ppm (`signoff sim signoff/robgear.toml loop --corner tt`,
extracted ring). A copy with the runs cut back to the old 150 cycles gives drifts of
46.8 ps at N = 20 and 77.2 ps at N = 10 and misses static_phase_drift, while its
static_phase_error (48.6 ps) and loop_lock (47.5 ppm) still pass.

A copy with a 20 MOhm leak from VCTRL to ground (tests/faults/vctrl_leak_25na.patch,
25.6 nA at the 0.511 V lock point) moved the offset by +72.4 ps, to +52.2 ps. The
leak needs I_leak x T_ref of charge a cycle from the main pump's UP current (5.94 uA
at 0.511 V), which is 86.0 ps of pulse width, or 73.7 to 76.9 ps of offset with the
PFD's gain of 1.12 to 1.17 at small offsets (pfd bench at tt).

The same leak at 4.7 MOhm (101 nA, tests/faults/vctrl_leak_100na.patch) on the
34-finger band floor took the offset from -23.9 to +302.5 ps, 326.4 ps against 333
to 334 ps by hand with the PFD's gain at 300 ps, and static_phase_error failed.

The two longer runs cost about 190 CPU seconds more a corner than the 150-cycle
runs (181 to 186 s each at tt and slow).
