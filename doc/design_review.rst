Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan and worked concrete cases through it by hand. A second
round of cases came from a reading of the plan and the specification after the
first loop was planned. Each case below says what fails, how bad it is, what we
changed, and which bench or run now covers it. Where the part is not built yet,
the case stands in ``signoff/pending`` until the part comes with its test.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A one-sided search keeps the fastest band that is still slow at the hold
       voltage. Holding VCTRL at mid-window leaves under one band step of reach, so
       at N = 20 the loop needs about 0.9 V, outside the pump's compliance, and
       retries end in a calibration failure.
     - high
     - Hold at VHOLD near the window bottom (0.375 of VDD, 0.45 V at 1.2 V),
       band step at most 0.8 of the window's tuning above VHOLD, reach at least
       1.1 steps. The retry takes the neighbouring band.
     - osc bench, row ``osc_reach`` at every corner. The logic bench's reach
       cases put 1.0 GHz 0.9 of a band step above the kept band at VHOLD with
       each corner's parameters, and the RTL must lock. At slow a tenth of a
       step is 0.2 %, inside the search's resolution, so the RTL may keep the
       next band up there and tune down instead (it does, and says so).
   * - R2
     - Without a hold input the PFD keeps pumping during a search step, the
       indicator goes wide and up to 320 uA peaks land on the held node, moving
       VCTRL by a quarter step and biasing every search decision.
     - high
     - pfd has HOLD (both flip-flops reset), lsi has CLR, lf ties VCTRL and the C1
       node to VHOLD, and VHOLD comes from a follower.
     - hold bench: rows ``hold_vctrl``, ``hold_settle``, ``hold_pulses`` and
       ``hold_indicator`` at every corner.
   * - R3
     - Counting 16 reference cycles cannot see an error under 6 %, so a railed or
       drifted loop still reads as locked.
     - high
     - The vwin comparators flag VCTRL outside the window (0.40 to 0.784 V at
       1.2 V, taps that are fractions of VDD). Lock needs the narrow gear for
       2 us and VCTRL inside the window.
     - vwin bench (trip points). Lock is judged from ACQ and vwin in the RTL.
       Logic bench cases ``railed_ring`` (band 31 tops out 0.2 % short: no lock,
       then cal_fail), ``drift`` (the ring drifts 10 % over 80 us: loss of lock,
       a new search and lock again, no band step while locked) and
       ``unreachable_override`` (no lock).
   * - R4
     - The band legs mirror a plain 10 uA reference, whose noise alone gives about
       32 ps of jitter against a 12 ps row.
     - high
     - The legs' bias gate is RC-filtered far below the loop bandwidth, with a
       start-up bypass, and the bias path gets its own jitter line.
     - vco_noise deck, rows ``vco_noise_bias`` and ``vco_noise_ring`` at every
       corner, now printed by the model bench, which also gives the jitter by
       source under the corner's own loop (row ``jitter``).
   * - R5
     - Jitter was budgeted at the typical corner, but at the slow corner with the
       loop gain at 0.6 of nominal it misses unless the ring's flicker corner is
       below about 0.8 MHz.
     - medium
     - Budget at the slow corner, keep the narrow-gear gain at least 0.8 of
       nominal, ring at most -100 dBc/Hz at 1 MHz (tt) and -98 (slow).
     - Row ``jitter`` at every corner from the model bench: 9.8 ps at slow, the
       worst, against 12 ps. The narrow gain at slow is 0.79 of tt's (0.445
       against 0.561 MHz), and the ring's own line under that loop is 8.9 ps,
       over the 8 ps budget line, so the stretch row (9 ps) is missed at slow.
       Row ``model_gain_ratio`` prints N = 10 against N = 20.
   * - R6
     - A full transistor loop run at 1 GHz needs hundreds of thousands of time
       points at about 9 to 17 ms each, far over 30 minutes a corner.
     - high
     - The loop bench uses the two-run form at every corner: a settling run with
       the ring and dividers behavioural (fitted to the ring's tuning curve
       measured by the same bench at that corner), and ten reference cycles of
       the whole transistor deck started in lock.
     - loop bench. The CPU time of each run is printed with the figures and
       recorded in doc/loop_runtime.rst.
   * - R7
     - At 1.14 V and 125 C the cascode pump has no room above about 0.73 V, so the
       0.35 to 0.85 V window the plan first assumed is not there.
     - medium
     - Window 0.40 V up. Since the review of the first loop (D5, D7) both
       pumps are cascoded with a bias that fits at ss, -40 C, 1.14 V, the main
       pump is a fixed 6 uA and the wide pump fifteen of its units.
     - pump bench, rows ``pump_window_low`` and ``pump_window_high`` at every
       corner.
   * - R8
     - An unmirrored charging inverter against a bias leak moves the indicator's
       threshold from 2 % to 14 % over the corners, and VA charging to the rail
       makes the decay 3 to 6 us.
     - medium
     - A mirrored 10 uA source charges C_A against a 0.5 uA leak from the same
       mirror, so the threshold is the 20 to 1 ratio. VA is clamped above the
       upper trip point.
     - lsi bench, rows ``lsi_threshold``, ``lsi_attack`` and ``lsi_decay`` at every
       corner.
   * - R9
     - A few mV of preset error on VCTRL is as large as the whole allowed
       disagreement between model and transistors.
     - medium
     - The model starts from the phase and frequency offset measured on the
       transistor run's first divided periods.
     - Row ``model_agreement`` at every corner: the loop bench starts the model
       from the settle_n20 run's first phase error and the VCTRL that gives its
       first two FB periods, then compares the two trajectories (6.3 % at tt).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A loop run that starts in the narrow gear with a 1 ns step never enters the
       wide gear, so a wide pump wired with UP and DN swapped passes every row.
     - high
     - The loop bench has a second settling run that starts as the search
       releases the loop, with VCTRL at VHOLD and an 8 ns phase error, in the
       narrow gear. GEAR must go wide by itself, the error must shrink there, and
       the loop must come back to narrow and lock.
     - rows ``loop_gear_returns``, ``loop_gear_shrinks`` and ``loop_gear_lock`` at
       every corner, and the lock transient plot.
   * - S2
     - Band tracking after lock steps the band at once when VCTRL leaves the
       window, which kicks the output by up to 36 MHz and breaks lock during
       transmission after a 1 % drift.
     - high
     - While locked, the band change must ramp the changed legs over about 1 ms
       and block further steps until the ramp ends. A drift case goes into the
       model. The plan later chose no band step in lock at all: a drift out of
       the window is a loss of lock and runs the search again.
     - The RTL never steps the band while lock is set. Every logic bench case
       checks that at every period, and the ``drift`` case shows the loss of
       lock and the new search.
   * - S3
     - Lock was judged from GEAR, which the forced-gear register overrides, so a
       forced wide gear never locks and a forced narrow gear always does.
     - medium
     - lsi brings the Schmitt trigger's own decision out on ACQ, ahead of the
       force multiplexer. The logic judges lock from ACQ and uses GEAR only for
       the pump and the filter.
     - lsi bench (force check, ACQ follows VA while GEAR is forced). Logic bench
       case ``forced_gear``: lock holds when the gear is forced wide, and a 3 %
       ring step in the forced narrow gear raises ACQ, drops lock and relocks
       with GEAR still narrow.
   * - S4
     - At N = 10 on a fast corner band 0 can be fast at VHOLD yet lock inside the
       window, and the search would flag a calibration failure on a good
       oscillator.
     - medium
     - When band 0 is fast at VHOLD, keep it and release the loop, and raise the
       failure only if VCTRL then settles below the window. An N = 10 case at the
       fast corner goes into the logic bench.
     - Logic bench case ``band0_fast`` with the fast corner's parameters, where
       band 0 runs at 502 MHz at VHOLD: band 0 kept, lock, no calibration
       failure. ``slow_ring`` and ``railed_ring`` show cal_fail at band 31.

Review of the first loop
------------------------

The first loop, once it locked at every corner, was reviewed from its netlists,
benches, run logs and one full CI run. Its findings D1 to D7 are about the circuits,
and V1 to V8 about benches whose figures could not fail. The table gives the fix
that was made and what now covers it. Figures quoted here come from the schematic
benches named, at the corners given in ``doc/crossings.rst`` and the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Finding
     - Fix
     - Covered by
   * - D1
     - Kvco at 0.5 GHz was 1.5 to 1.8 times that at 1.0 GHz and the pumps
       followed M, so the N = 10 loop ran 1.6 times hot and its wide gear fell to
       40 to 47 deg.
     - The fine legs are switched with the band legs, so Kvco follows f_out, and
       both pumps are fixed (6 uA and 15 units), no longer scaled by M. C2 is
       0.95 pF (C1/C2 about 30).
     - osc row ``osc_gain_ratio`` (Kvco/f_out at the N = 10 band over that at
       the N = 20 band, 0.8 to 1.2) at every corner and end; loop row
       ``loop_lock_n10``. The ratio spans 0.84 to 0.94 over the fast corner's
       ends, 0.79 to 1.08 over tt's and 0.72 to 1.27 over slow's, so the row
       stays unmet after
       three recorded attempts and is listed in ``signoff/pending``. The
       model's rows ``phase_margin`` (55.9 deg least, at fast) and
       ``bandwidth_max`` (2.5 MHz) hold at every corner over both gears, N = 10
       and 20 and both ends of the band in use. Its ``model_gain_ratio`` reads
       0.92 at tt, 0.93 at fast and 1.29 at slow, listed with the osc row.
   * - D2
     - The ring's bias path alone gave 28 to 34 ps of jitter at slow.
     - Leg bias filter at 3.4 kHz, every leg and mirror degenerated with rppd,
       a sum diode of three long devices in series, half the fine-mirror gain,
       and more current in the ring (``doc/vco.md``). The bias path now gives
       2.7 ps at slow, but 3.1 ps at tt and fast.
     - vco_noise bench (.noise at the cycle's bias points and the ring's ISF
       from charge kicks), rows ``vco_noise_bias`` (3 ps) and ``vco_noise_ring``
       (8 ps) at every corner. ``vco_noise_bias`` stays unmet after three
       recorded attempts and is listed in ``signoff/pending``.
   * - D3
     - Band 31 reached only 1.04 GHz at ss, -40 C, 1.14 V.
     - Wider switches, lower NSUM, a temperature-flat unit current and upper
       band bits heavier than binary. Band 31 now reaches 1.264 GHz at the
       window top at slow, 125 C, 1.14 V.
     - osc row ``osc_f_high_margin`` (1.25 GHz, the schematic's margin for the
       drawing) at every corner and end, and the osc crossings in
       ``doc/crossings.rst``. Since the ring was drawn, every bench simulates
       its extraction: band 31 reaches 1.165 GHz at slow, 125 C, 1.14 V, so
       ``osc_range_high`` and the drawn ring's ``ring_range_high`` (1.0 GHz)
       hold and ``osc_f_high_margin`` is listed in ``signoff/pending`` with
       that figure.
   * - D4
     - The wide gear drove VCTRL to about 1.07 V, out of the wide pump's
       compliance and the behavioural ring's fit.
     - The pump bench sweeps 0.1 to 1.1 V, the behavioural ring is fitted up to
       1.1 V, and the gear run's peak VCTRL is judged.
     - loop row ``loop_gear_peak`` at every corner; pump rows
       ``pump_window_high``. The model's plant clips both pumps by the currents
       that the model bench measures up to 1.1 V, and the RTL ignores HI while
       GEAR is wide.
   * - D5
     - The wide pump's 15 times was a product of drain voltages (13.6 to 17.0).
     - cp_wide is cascoded like cp_main, so both pumps' legs see the same drain
       voltage.
     - pump row ``pump_wide_ratio`` (14.25 to 15.75, UP and DN each) at every
       corner and both temperature ends.
   * - D6
     - The dcc bench took 35 CPU minutes for one case and named a machine path.
     - Each run stops once the duty has settled, both frequencies and both
       input duties are run, and the kit is reached through ``$PDK_ROOT``.
     - rows ``dcc_duty`` at every corner and ``dcc_duty_mismatch`` over 10
       samples.
   * - D7
     - At ss, -40 C, 1.14 V the main pump's UP current was 0.0003 uA.
     - A PMOS bias and cascode stack that fits in one threshold and two
       saturation voltages, and a temperature-compensated 6 uA.
     - pump rows ``pump_current``, ``pump_match``, ``pump_window_low``,
       ``pump_window_high`` and ``wide_pump_leakage`` at -40 and 125 C at every
       corner.
   * - V1
     - The locked run could not tell a right loop from a near-right one.
     - Locked runs at +300 and -300 ps side by side, the count window centred on
       the FB edges, the FB frequency compared with the behavioural ring's, and
       power read after the corrector has settled.
     - loop rows ``loop_correction``, ``loop_count``, ``loop_fb_fit`` (0.5 %)
       and ``power`` at every corner.
   * - V2
     - vwin trip points, lsi force and clear, the gear changes, div fmax and pfd
       gain were printed and cited but judged by no row.
     - A row for each.
     - rows ``vwin_trip_low``, ``vwin_trip_high``, ``vwin_hold_margin``,
       ``lsi_force``, ``lsi_clear``, ``loop_gear_changes``, ``div_fmax`` and
       ``pfd_gain`` at every corner.
   * - V3
     - pfd_min_pulse judged UP only and its band had no reason.
     - The least of UP and DN is held to both bounds, with the DN switch's
       full-gain width as the reason, and 150 ps at slow.
     - rows ``pfd_min_pulse`` and ``pfd_min_pulse_slow``.
   * - V4
     - The judged measurement code had no tests.
     - Known-answer tests with both orders of unequal values and a garbled
       input.
     - ``tests/`` (gear, locked and settling figures, osc overlap and reach,
       pump window and spur, noise integration, dcc and bias readers), run
       first by ``make test``.
   * - V5
     - bias_startup passed with the start-up device removed.
     - The bench starts from the zero-current state as well as from the supply
       ramp and judges against the nominal current.
     - row ``bias_startup``, and the planted fault ``bias_no_startup``
       (``tests/faults/``) that signoff applies to a copy and that row must
       fail.
   * - V6
     - Loop figures did not name their run, the stand-in divider had 1 ps of
       delay, and the README quoted corner results that no file recorded.
     - One provenance line a run, the divider delay measured on the transistor
       dividers at that corner, and results quoted only from recorded runs.
     - loop bench output and the README's results table.
   * - V7
     - Pump match was a share of a fixed 7.5 uA and the window was the sweep's
       ends.
     - Match over the measured current, sweep 0.1 to 1.1 V.
     - rows ``pump_match``, ``pump_window_low`` and ``pump_window_high``.
   * - V8
     - lsi_threshold could only fall between two fixed duties.
     - The duty at which VA's slope changes sign is bisected to under 0.1 %.
     - row ``lsi_threshold``.

Review of the model, the logic and the corners
----------------------------------------------

The third review read the netlists beside the benches, the model's equations and
noise budget, and the plots, and ran the whole CI on a clean clone. Of its findings,
every one is closed below; T10 was closed last, with the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Finding
     - Fix
     - Covered by
   * - T1
     - The band search calibrated 4 to 5 % low. div5to10 preset its count to 2,
       so FB first rose 2.3 to 2.8 ring cycles after RSTB and the 16-edge race
       saw 15 FB periods plus those cycles. The plant put the first edge a whole
       period after release and the loop bench's search compared frequencies,
       so nothing saw it.
     - div5to10's reset holds the state just after an FB edge (count 1, tc and
       FB set), so FB first rises one whole period after RSTB. Its output flop
       is clocked straight from div2_tspc and FB is taken one inverter from its
       slave node, 0.71 to 0.44 ns from the ring's edge at slow. A weak keeper
       on div2_tspc's S removes a lost edge when RSTB rises just before CK
       falls (notes on the divider's first edge). The model bench measures the
       first edge at 16 RSTB phases (N = 10, 20) or 2 (other N), the plant
       takes it, and the bench's own search uses the RTL's race with it.
     - div bench row ``div_first_edge`` at every corner and the planted fault
       ``div_first_edge_early`` (the old preset in a copy), model rows
       ``search_decision_n10`` and ``search_decision_n20`` (the RTL bisected
       around the plant), release_error_nN_ns printed for every N.
   * - T2
     - The ring's noise rows were judged under a fixed nominal loop.
     - ring_jitter_ps and bias_jitter_ps come from the budget under the
       corner's own narrow loop at N = 20. The nominal figures are still
       printed as nominal_*, and the bench writes the devices that carry each
       line under the corner's loop to vco_noise_devices.txt.
     - rows ``vco_noise_ring`` and ``vco_noise_bias`` at every corner.
   * - T5
     - The model's C2 left out the loads on VCTRL (37 % of C2), and the
       behavioural ring had no input capacitance.
     - C2 measured with the bias block, both pumps off, vwin and the ring on
       VCTRL, in both the model and loop benches. The gear step is measured
       with the same loads (the ring as its measured input capacitance), and
       the settling runs' behavioural ring carries that capacitance (note on
       C2 and the VCTRL loads).
     - model rows ``phase_margin``, ``bandwidth_*`` and the loop bench's
       ``model_agreement``.
   * - T7
     - Only N = 10 and 20 were ever locked.
     - The model bench searches, tunes and keeps a band for all six N. Phase
       margin and bandwidth cover every N in both gears at both window ends.
       The lock-time run steps N from 10 to 20, back, and through every
       adjacent step both ways, and lock_us is the worst step. The logic
       bench's n_steps case does the same. A bad N (odd or outside 10 to 20)
       raises a clear error from the plant, the loop and the figures.
     - rows ``phase_margin``, ``bandwidth_max``, ``lock_time`` and
       ``gear_steady``; logic bench ``n_steps``; tests of bad N.
   * - T8
     - The pump's noise was counted twice and its flicker scaled by the duty,
       and the budget's missing sources were not stated.
     - The pump's share is the least pulse over T, squared for flicker. The
       output path (an estimate of 0.3 to 0.4 ps at tt from a one-off
       ``.noise``), PFD and dividers are stated as left out of jitter_ps, and
       the reference's own noise as the user's (doc/model.md).
     - tests/test_noise_budget.py with known answers for both shares.
   * - T11
     - With a band that cannot reach its target forced, the plant's VCTRL left
       the supply (29 V or -2 V).
     - The model bench sweeps the pumps from 0 V to VDD, the plant takes zero
       current past the sweep, holds the ring's curves at their measured ends
       and keeps VCTRL and the C1 node within 0 to VDD (note on the plant at
       the rails).
     - tests/test_plant.py: band 0 at N = 20 and band 31 at N = 10 stay within
       the supply.
   * - T3
     - static_phase_error and loop_lock read cycles 100 to 150 after a 1 ns step,
       still on the tail that the filter's zero (1.1 to 1.3 us) leaves, and the
       phase figure was a mean of magnitudes, in which a real offset could hide
       under a tail of the other sign.
     - The settling runs last 320 cycles and the rows read the last 50: the signed
       mean offset of FB against REF, and FB's mean frequency over the same edges
       (note on the static phase error and the step's tail). The ring's input in
       the behavioural ring carries its measured gate leakage beside its
       capacitance.
     - rows ``static_phase_error``, ``loop_lock``, ``loop_lock_n10`` and the new
       ``static_phase_drift`` (the offset's drift across the window under 5 ps at
       N = 20 and 10) at every corner. Leaks of 25 and 101 nA on VCTRL moved the
       offset by the amount their charge gives, the larger one past the row, and
       the old 150-cycle run misses the drift row (``doc/row_checks.rst``).
   * - T4
     - reference_spur could not fail on leakage. pump_figures.py took out the
       line through the ripple's ends, which is the sawtooth that a leak makes,
       and the ripple ran at 0.6 V with fixed 200 ps pulses and none of the
       ring, vwin or the hold switches on VCTRL.
     - The pump bench runs robgear_core with the ring and its buffer on VCTRL,
       at the lock point of the band that the search keeps at the core's own
       VHOLD, with REF and FB through receivers into the transistor PFD. FB is
       retimed by a secant on each PFD event's net charge until it is zero, and
       the ripple of two free-running cycles after that is read with nothing
       removed (note on the spur blind to a leak). The bench prints the offset
       that balanced the pumps and the drift left, and fails when it cannot
       balance.
     - row ``reference_spur`` at every corner. A 1.5 uA leak on VCTRL misses it
       at tt and fast, and 1 uA meets it by 0.3 dB at fast, as the leak's own
       first harmonic on C2 with every load gives by hand
       (``doc/row_checks.rst``).
   * - T6
     - power was a maximum, and nothing looked at CLK_SER, so a dead corrector or
       buffer passed with less power.
     - The locked runs count CLK_SER's rising edges and read its duty in the
       power window. power_mw is printed only when every run gives N of them a
       reference cycle, within one, so the row fails as not measured otherwise.
       Each block's supply is metered in the same runs (a 0 V source in each leaf's
       supply, in a copy of the top level that the bench writes), and the bench
       prints power by block and by group, which must add up to the supply's.
     - row ``power``, and its broken copy in ``doc/row_checks.rst``.
   * - T12
     - out_of_reach listed sentences, not the attempts' records, so signoff
       reported that there was no file.
     - Each attempt is a short record in ``doc/attempts/`` (what was changed, the
       figure, the run), and out_of_reach lists those files.
     - ``signoff run`` of ``signoff/robgear.toml`` reads them for
       ``osc_gain_ratio`` and ``vco_noise_bias``.
   * - T9
     - CI took 86 to 93 minutes of wall time and 223 to 233 CPU minutes on 8
       cores, with signoff at two jobs of two ngspice processes, so half the
       cores sat idle.
     - signoff runs a job a core and the model and loop benches keep one ngspice
       process each, so jobs times processes is the cores on any machine. The
       corrector, divider and oscillator benches drop work that no figure
       reads. A square-wave stand-in for the divided ring and KLU in the
       settling decks were measured and not kept (notes on the square-wave
       stand-in and on KLU in the settling runs).
     - ``doc/ci_runtime.rst`` from the CI run of a clean clone, against 45
       minutes of wall time on 8 cores and 200 CPU minutes, and
       ``ci_cpu_budget`` in ``signoff/pending`` while either is missed.
   * - T10
     - README and plots a newcomer stumbles on: no pass/fail column, no logic in
       the diagram, run times that disagreed with doc/, committed plots without a
       make target, a lock transient without the indicator's trip levels.
     - README's results table has a status column (met, open, out of reach)
       written by doc/results.py from the CI run, the block diagram shows the
       logic, a table names every committed plot and the make target that draws
       it, each plot's title names its run, and the lock transient draws the
       indicator's upper and lower trip levels on VA. The run times in README
       are those of doc/ci_runtime.rst.
     - ``doc/results.py`` and ``doc/datasheet.py`` with their tests; the make
       targets loop, osc, phase-noise, layout-png, flow, loop-corners and
       full-loop.
   * - U1
     - Jitter was judged at the lock point only and misses at the slow corner's
       window top, where the kept band's Kvco falls to 153 MHz/V and the narrow
       loop to 0.297 MHz.
     - The model judges jitter, the ring line and the bias line at the worst of
       the lock point and both window ends, prints all three, and the new row
       bandwidth_narrow_window holds the narrow crossover there to 0.48 MHz. The
       cause at the top was the fine path's input NMOS leaving saturation (note on
       the fine path at the slow window top); the fine mirror now runs at half the
       current a finger, XFM1 at 0.5 um and both pumps 13/12 as strong, and the
       ring was drawn again. Jitter reads 6.98 / 9.51 / 5.94 ps at tt / slow /
       fast at the worst window point (make model-params of 2026-12-22).
     - row ``jitter`` met; ``vco_noise_bias`` met; ``bandwidth_narrow_window``
       (0.433 MHz at slow) and ``vco_noise_ring`` (8.77 ps at slow) out of reach
       after three recorded attempts each, in ``signoff/pending`` with their
       figures and their records in ``doc/attempts/``.
   * - U6
     - ``doc/phase_noise_slow.png`` and ``doc/tuning_curves_tt.png`` were still
       the schematic's.
     - Both are drawn from the drawn ring by make targets: ``make phase-noise``
       (run by ``make model-params``) draws the phase noise at the slow corner's
       worst window point from the committed parameters, its title naming the
       run; ``make osc`` the tuning curves; ``make loop`` the lock transient;
       ``make layout-png`` the layout.
     - the four plots as committed, each title or caption naming its run.
   * - U8
     - ``make loop`` stopped on a fresh clone, because the loop target did not
       build the drawn ring that every bench simulates.
     - loop, osc, loop-corners and model-params depend on ``layout``.
     - ``make loop`` on a fresh clone of bdd3d24 with an empty HOME (8 cores):
       it drew the ring, ran the loop bench at tt to its end and exited 0 in 8.1
       minutes of wall time and 27 CPU minutes, every loop row met.
   * - D1
     - The datasheet's temperature span said nothing of the supply, which moves
       the lock VCTRL as temperature does.
     - The span section says the spans hold at the calibration's supply;
       calibrate once the supply has settled.
     - ``doc/datasheet.py`` and its test.
