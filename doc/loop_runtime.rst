Loop run time
=============

A whole transistor run of the loop to settling takes nearly two CPU hours at tt (the
full run below), so the loop bench (``model/bench.py``) uses the specification's two-run form at every
corner. Its settling runs put the PFD, both pumps, the filter, the indicator, the
window comparators and the bias on transistors, around a behavioural ring and
divider (``benches/vco_div_behav.spice``) fitted to the transistor ring's tuning
curve and to the dividers' delay, both measured by the same bench at the same
corner. Its locked runs are ten reference cycles of the whole transistor deck,
started in lock. Every run prints a provenance line (``run NAME: ...``) that says
what was transistor and what was behavioural, the fit, the delay, the band, N and
the corner.

The runs
--------

CPU seconds of each ngspice run of the loop bench, from the bench's own
``*_cpu_s`` figures (user and system time of each process, one thread each), in
the CI run of commit 6528cbe: ``signoff run`` at tt, slow and fast on the
schematics, on 8 cores shared with the other benches (signoff at eight jobs, the
bench at one ngspice process).

.. list-table::
   :header-rows: 1

   * - run
     - what it is
     - simulated at tt
     - tt
     - slow
     - fast
   * - search, tuning
     - the ring alone: the logic's band search at the bias block's VHOLD, then nine points from
       0.30 to 1.10 V, for 1.0 GHz (N = 20) and 0.5 GHz (N = 10)
     - 10 and 2 short runs
     - 47 s
     - 43 s
     - 45 s
   * - blocks
     - the model's block measurements for its plant: VHOLD and the window, pumps to
       VDD, the PFD's least pulse, the indicator, the filter in both gears with
       every block on VCTRL, the divider's first edge
     - 7 short runs
     - 28 s
     - 29 s
     - 28 s
   * - filter
     - one AC point of the filter alone, for its two capacitances; the loop bench
       now takes both, with every block on VCTRL, and the ring's input capacitance
       from the blocks' own filter measurement and runs no filter of its own
     -
     - under 1 s
     - under 1 s
     - under 1 s
   * - chain
     - whole deck with REF held until one late edge: divider delay, the ring's duty,
       the first FB edge and the reference receiver's lag (40 ns since the first FB
       edge comes a whole FB period after RSTB; 20 ns in the run recorded here)
     - 20 ns
     - 18 s
     - 19 s
     - 20 s
   * - corrector
     - bias, vco_buf, div2_tspc, dcc, clkbuf and the serializer load, fed at the
       ring's rate and duty, for the locked runs' preset
     - 150 ns
     - 42 s
     - 37 s
     - 49 s
   * - locked_p300, locked_m300
     - whole deck, reference 300 ps ahead of and behind the first FB edge
     - 204 ns each
     - 258 and 228 s
     - 190 and 230 s
     - 306 and 295 s
   * - settle_n20
     - behavioural ring at 1.0 GHz, 1 ns phase step in the narrow gear; the model's
       plant is run on the same step for model_agreement
     - 320 cycles (6.4 us); 150 cycles in the run recorded here
     - 115 s
     - 115 s
     - 108 s
   * - settle_n10
     - the same at 0.5 GHz in the band the search keeps for it
     - 320 cycles (6.4 us); 150 cycles in the run recorded here
     - 139 s
     - 119 s
     - 142 s
   * - gear
     - behavioural ring at 1.0 GHz, released at VHOLD with 8 ns of phase error
     - 150 cycles (3.0 us)
     - 111 s
     - 112 s
     - 132 s
   * - whole bench
     -
     -
     - 986 s (16 min)
     - 894 s (15 min)
     - 1126 s (19 min)

The bench keeps as many ngspice processes running as ``ROBGEAR_PROCESSES`` says,
one when unset. ``make test`` sets one, beside signoff's job a core, and ``make loop``
one a core. With two processes the bench took 10 to 12 minutes of wall time at tt on
8 cores (the runs of the before-and-after table below). With the 320-cycle settling
runs and the band floor of 40 fingers it took 8.1 to 8.9 minutes from its first file
to its last at each corner, with two processes on 8 cores shared with other benches,
and 889, 920 and 979 CPU seconds at slow, tt and fast.

How long each run is
--------------------

A settling run must end in a settled loop, because its last 50 reference cycles
are the window that the lock and phase rows read. After the 1 ns step the narrow
loop overshoots by about 200 ps and then returns along the time constant of the
filter's zero (1.1 to 1.3 us), and that tail lasts about five time constants. The
runs were 150 cycles long, and their window still lay on the tail: at tt the offset
drifted by 47 ps across it at N = 20 and by 77 ps at N = 10 (note on the static
phase error and the step's tail). Both settling runs now last 320 cycles (6.4 us),
which the model's own step response at each corner put past the tail with room, and
the row ``static_phase_drift`` holds the offset's drift across the window under
5 ps. With the loop bench at two processes the drifts were 0.03 to 0.04 ps at tt,
0.03 to 0.06 ps at slow and 0.02 to 0.08 ps at fast
(``signoff sim signoff/robgear.toml loop --corner tt``, and so on). Each run still
prints when its 50-cycle frequency error last left 100 ppm (``settled_n20_us``,
``settled_n10_us``, 0.5 to 1.8 us). The two runs cost 181 to 186 CPU seconds each
at tt and slow in those runs, about 0.57 s a cycle, where the 150-cycle runs had
cost about 90 s at the same rate.

The gear run has no fixed length, because the time spent in the wide gear depends
on the corner. Two behavioural monitors in the bench watch GEAR, and ngspice's stop
condition ends the run 90 reference cycles after GEAR last returns narrow, so its
last 50 cycles begin 0.8 us after the return. The run is capped at 400 cycles, and
a gear that never returns fails its rows there.

The locked runs are the ten reference cycles that the specification asks for,
behind a start of about 13 ns: RSTB is released at 10 ns so that the first FB edge
comes more than half a reference period into the run. Counting, charge and power
all use one window that begins half a reference period before the first reference
edge and lasts ten periods.

What sets the cost
------------------

The whole deck holds 636 MOSFETs of our own and 148 more in the
serializer's load cells. At 1 GHz every ring period needs steps of a few tens of
picoseconds, and each time point costs about 50 ms of CPU with the kit's PSP models,
so the whole deck costs about 1.6 s a nanosecond. Two choices keep that down without
changing the answer:

- KLU as the linear solver. It gives the same time points and iterations as the
  default solver and cuts the CPU time by about 7 %.
- A largest step of 30 ps (33 a ring period) in the whole deck and in the ring's
  tuning runs, where the kit notes ask for 50 a period. Against 20 ps it cuts the
  locked runs by about 20 %. The ring runs 0.06 % slower at 30 ps, and because the
  tuning runs use the same step the lock point moves with it (0.5610 to 0.5639 V
  with the interim ring at tt) and the locked runs stay centred.

Locked runs at tt with each choice of step, with the interim ring (``signoff sim
signoff/robgear.toml loop --corner tt``, schematics):

.. list-table::
   :header-rows: 1

   * - largest step
     - count
     - sign
     - net charge, +300 / -300 ps
     - FB fit
     - power
   * - 20 ps in both
     - 0
     - +1
     - 16.8 / -12.7 fC
     - -0.009 %
     - 3.076 mW
   * - 30 ps, tuning at 20 ps
     - 0
     - +1
     - 19.8 / -9.4 fC
     - -0.080 %
     - 3.079 mW
   * - 30 ps in both (the bench)
     - 0
     - +1
     - 16.2 / -13.3 fC
     - -0.002 %
     - 3.080 mW

The middle row shows why both decks share the step: a 0.07 % offset between the fit
and the whole deck already adds 3 fC of the same sign to both runs.

The settling runs cost 0.7 to 1.1 CPU seconds a reference cycle.
A locked cycle takes about 118 time points, almost all of them in the nanosecond
after the reference edge, where the PFD, the pumps and the indicator switch. The
behavioural divider (d_osc behind a delay buffer and a level bridge) costs at most
about a quarter of that. A square-wave stand-in that sets each divided edge as a
breakpoint of the step control, with no events, was tried in its place. It follows
its tuning curve more closely, but took 7 % more time points and stopped on a time
step too small at a node of the filter's resistor, so the bench keeps d_osc (see the
note on the square-wave stand-in). KLU, which serves the whole-deck runs, gave the
settling decks the same time points in about 10 % less CPU time, but the gear run at
fast then stopped on a time step too small, so the settling decks keep the default
solver (see the note on KLU in the settling runs).

The settling runs are as short as a settled window of 50 cycles allows, and the
locked runs are fixed by the specification's ten cycles.

Before and after
----------------

Every figure of the loop bench at tt before the work on CI's time (commit 8210d09)
and with KLU in the settling decks, both run with two ngspice processes as
``signoff sim signoff/robgear.toml loop --corner tt -j 1`` on the schematics, on the
same 8-core machine while other benches ran beside them. KLU moved only the settling runs'
figures, by under 0.2 ppm and 0.05 ps, but it stopped the gear run at fast in CI and
was taken out again (see the note on KLU in the settling runs). The CI run of commit
6528cbe, with the settling decks back on the default solver and the bench at one
process, gave every figure of the first column exactly at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - before, and the CI run after
     - KLU in the settling decks
   * - ``vhold_v``
     - 0.450008
     - 0.450008
   * - ``band_n20``
     - 16
     - 16
   * - ``vctrl_n20``
     - 0.47228
     - 0.47228
   * - ``divider_delay_ns``
     - 0.526043
     - 0.526043
   * - ``ring_duty_pct``
     - 50.1958
     - 50.1958
   * - ``band_n10``
     - 2
     - 2
   * - ``vctrl_n10``
     - 0.45466
     - 0.45466
   * - ``gain_ratio_n10``
     - 0.884577
     - 0.884577
   * - ``filter_c2_pf``
     - 0.992755
     - 0.992755
   * - ``filter_c1_pf``
     - 28.0426
     - 28.0426
   * - ``corrector_drift_mv``
     - 0.430458
     - 0.430458
   * - ``offset_p300_ps``
     - 288.727
     - 288.727
   * - ``net_charge_p300_fc``
     - 15.8193
     - 15.8193
   * - ``fb_fit_p300_pct``
     - -0.0249688
     - -0.0249688
   * - ``power_p300_mw``
     - 5.54557
     - 5.54557
   * - ``offset_m300_ps``
     - -311.614
     - -311.614
   * - ``net_charge_m300_fc``
     - -11.8041
     - -11.8041
   * - ``fb_fit_m300_pct``
     - -0.0234816
     - -0.0234816
   * - ``power_m300_mw``
     - 5.5354
     - 5.5354
   * - ``count_error``
     - 0
     - 0
   * - ``correction_sign``
     - 1
     - 1
   * - ``fb_fit_pct``
     - 0.0249688
     - 0.0249688
   * - ``power_mw``
     - 5.54557
     - 5.54557
   * - ``corrector_move_p300_mv``
     - 5.61946
     - 5.61946
   * - ``corrector_move_m300_mv``
     - 5.7046
     - 5.7046
   * - ``lock_error_ppm``
     - 52.278
     - 52.3524
   * - ``spe_ps``
     - 49.9209
     - 49.9616
   * - ``settled_n20_us``
     - 1.38492
     - 1.38492
   * - ``lock_n10_ppm``
     - 69.9315
     - 69.8844
   * - ``spe_n10_ps``
     - 59.5775
     - 59.5795
   * - ``settled_n10_us``
     - 1.62493
     - 1.62493
   * - ``model_error_pct``
     - 6.23724
     - 6.23724
   * - ``model_start_vctrl``
     - 0.471347
     - 0.471347
   * - ``model_start_offset_mv``
     - -0.933165
     - -0.933165
   * - ``model_step_ns``
     - 0.927568
     - 0.927568
   * - ``gear_changes``
     - 2
     - 2
   * - ``gear_lock_ppm``
     - 10.5798
     - 10.7047
   * - ``gear_peak_v``
     - 0.817344
     - 0.817344
   * - ``gear_returns``
     - 1
     - 1
   * - ``wide_error_ratio``
     - 0.00192662
     - 0.00193831
   * - ``wide_us``
     - 1.04756
     - 1.04756

The CPU seconds of the same runs, by run. The locked runs did not change between the
first two columns but took 12 % less in the second, so the load beside them moved
each run by about a tenth either way. The CI run had the machine to itself apart
from its own eight jobs.

.. list-table::
   :header-rows: 1

   * - run
     - before (s)
     - KLU in the settling decks (s)
     - CI run after (s)
   * - blocks
     - 35
     - 38
     - 28
   * - chain
     - 24
     - 22
     - 18
   * - corrector
     - 60
     - 45
     - 42
   * - filter
     - 0
     - 0
     - 0
   * - gear
     - 185
     - 179
     - 111
   * - locked_m300
     - 282
     - 238
     - 228
   * - locked_p300
     - 275
     - 246
     - 258
   * - search
     - 19
     - 19
     - 19
   * - settle_n10
     - 169
     - 154
     - 139
   * - settle_n20
     - 161
     - 144
     - 115
   * - tuning_n10
     - 23
     - 20
     - 16
   * - tuning_n20
     - 20
     - 19
     - 12
   * - whole bench
     - 1253
     - 1125
     - 986

Power after the corrector has settled
-------------------------------------

The locked runs start from the DC operating point, where the duty-cycle corrector's
integrator sits far from its working point. Rather than run the whole deck until it
settles, the bench runs the corrector alone first, with its own load, fed at the
ring's rate and the duty that the chain run measured, and started with its averaging
node at VDD/3 (its value in balance) so that the integrator starts near balance.
That run lasts 150 ns, and the means of its capacitor nodes move by about 1 mV over
its last 15 ns (``corrector_drift_mv``). The locked runs preset those nodes to the
means that run ends with, and the bench prints how far they move over the ten
cycles (``corrector_move_p300_mv`` and ``corrector_move_m300_mv``, 5.5 to 6 mV at
tt). The power figure is the larger of the two runs' means over the count window;
the two agree within 0.2 %.

The full run
------------

``make full-loop`` runs the loop to settling on the whole transistor deck at tt, with
one ngspice process, and is no part of CI. It sets ``ROBGEAR_LOOP_RUNS=full``, so the
loop bench makes only the runs that the whole deck needs (VHOLD, the divider's first
edge, the band search and tuning at N = 20, the chain and the corrector) and then one
run, ``full_n20``, in place of the two-run form. That run is the locked runs' deck,
with the same top, loads, corrector preset and RSTB release, but the reference is set
1 ns ahead of the first FB edge, the settling runs' step, and the run lasts their 320
reference cycles. It is read as the settling runs are. ``lock_error_ppm`` and
``spe_ps`` keep their names, so the rows loop_lock_tt, loop_lock and
static_phase_error judge the whole transistor loop, and the run's own figures are
``offset_full_ps``, ``drift_full_ps`` and ``settled_full_us``. The rows that only the
two-run form measures get no figure, so signoff sim exits 1 on this target whatever
the loop does.

The run outlasts the loop bench's 90-minute time-out, so the target judges it under a
configuration written to ``build/signoff/full_loop.toml`` that only includes the
project's own and sets signoff's patience to 4. ngspice keeps only the five saved
vectors in memory, and the run stayed under 100 MB.
The record, failures too, is ``doc/runs/full_loop_tt.txt``, and
``doc/runs/full_loop_tt.png`` shows the phase error and VCTRL over the run.

The run of ``make full-loop`` of 2026-12-22 at tt, every block a schematic but the
extracted ring, on 8 cores shared with other benches:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - phase step at the PFD
     - 0.992 ns
   * - ``settled_full_us`` (50-cycle frequency error last above 100 ppm)
     - 0.510 us
   * - ``lock_error_ppm``
     - 0.0647 ppm
   * - ``offset_full_ps`` (FB early)
     - -26.7 ps
   * - ``drift_full_ps``
     - 0.023 ps
   * - ``full_n20_cpu_s``
     - 6332 s (1.76 h)
   * - ``cpu_s``, the whole bench
     - 6465 s (1.80 h)
   * - wall time
     - 1 h 48 min

The rows loop_lock_tt, loop_lock and static_phase_error were met. The whole deck
took 241,514 time points over 6.42 us, about 750 a reference cycle, and 0.99 CPU
seconds a nanosecond with the current ring. Slow and fast have not been run.

The two-run form's settling run on the same netlists (``signoff sim
signoff/robgear.toml loop --corner tt`` of 2026-12-22, one process, band 19 and
VCTRL 0.4619 V in both) gives nearly the same settled window:

.. list-table::
   :header-rows: 1

   * - figure
     - ``settle_n20``, behavioural ring
     - ``full_n20``, whole deck
   * - phase step at the PFD
     - 0.928 ns
     - 0.992 ns
   * - settled (50-cycle error last above 100 ppm)
     - 1.165 us
     - 0.510 us
   * - frequency error
     - 0.0855 ppm
     - 0.0647 ppm
   * - offset (FB early)
     - -22.4 ps
     - -26.7 ps
   * - drift across the window
     - 0.102 ps
     - 0.023 ps
   * - CPU time of the run
     - 230 s
     - 6332 s

The offsets agree within 4.4 ps. The whole bench took 1054 CPU seconds in that run
and 6465 in the full one.

In CI
-----

The loop bench was 50 of the 105 CPU minutes of the whole ``.ci/run`` of commit
6528cbe (``doc/ci_runtime.rst``), 15 to 19 minutes a corner. With one process a
corner, each corner's runs follow one another, so the loop at fast, 19 minutes,
is the longest run of CI. signoff starts it about six minutes in, once the benches
ahead of it in the configuration's order have taken their jobs, and the whole CI
took 27.5 minutes of wall time. The two locked runs are about half of each corner
and are fixed by the specification's ten cycles.

With the drawn ring, whose extraction every bench now simulates, the loop bench
took 59.1 of the 155.3 CPU minutes of the ``.ci/run`` of commit b94a393
(``doc/ci_runtime.rst``), and the loop at fast, 21.8 minutes, is still the
longest run; the whole CI took 37.6 minutes of wall time.

With the 320-cycle settling runs the loop bench took 46.7 of the 165.6 CPU minutes
of the ``.ci/run`` of commit f0484e1, and the loop at fast, 16.6 minutes, was again
the longest run; the whole CI took 33.9 minutes of wall time.
