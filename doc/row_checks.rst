Rows tried on broken copies
===========================

Project rows are tried on a scratch copy of the tree with one plausible slip, to
show that they can fail. The rows that have not been tried yet are named after
the table, and ``signoff/pending`` lists them. The table gives the slip, the row it was aimed at
and what the run gave. Each run was one ``signoff sim`` of the row's bench at the
corner named, on the schematic. A slip that the row did not catch is listed as such;
the row stays, and the slip is left to the rows that did catch it. Each run was
made on the circuits of its time: the osc and noise slips on the ring's first
pass, the loop slips on the loop as it stood before the ring's second pass. The slips dated
2026-12-22 were made by hand on the circuits of that day. Where a bench also
reads the drawn ring, its extraction was used unless the slip was in the
ring itself, and then the run was on the ring's schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - row
     - slip in the scratch copy
     - what the run gave
   * - ``div_first_edge``
     - tests/faults/div_first_edge_early.patch: div5to10's count preset to 2
       in reset with tc and a plain output flop cleared, as the divider stood
       before its first edge was moved (div bench, tt)
     - -5.60 % against -0.5 to 0.5 %: missed (the first FB edge 2.3 to 2.9
       input cycles after RSTB); the planted fault of the same name runs in CI
   * - ``search_decision_n10``, ``search_decision_n20``
     - the same patch (model bench, tt, extracted ring)
     - -5.14 % and -5.61 % against -0.5 to 0.5 %: both missed. The bench's
       own search kept bands 1 and 16 for N = 10 and 20 against 2 and 18 on
       the divider as built, and gear_steady (4 gear changes in a step
       against 2) and model_gain_ratio (0.44) missed too; lock_time (8.86 us)
       was met
   * - ``ring_range_high``
     - the top band leg (XML5) with 95 fingers in place of 190, in the schematic
       and the drawing alike (extracted ring, signoff/robgear_vco.toml, all three
       corners)
     - 1.055 GHz at slow, -40 C, 1.14 V against 1.0 GHz: met, not caught; the
       top band keeps 9.5 % of margin without half of its largest leg
   * - ``ring_range_high``
     - the same leg with 19 fingers (a digit dropped), schematic and drawing
     - 0.949 GHz at slow, -40 C, 1.14 V against 1.0 GHz: missed
   * - ``pump_current``
     - cp_main's master mirror with 24 fingers in place of its own count
     - 9.45 uA at tt against 4.5 to 8 uA: missed
   * - ``pump_match``
     - cp_main's DN leg 4.5 um wide
     - 14 % at tt against 5 %: missed
   * - ``pump_wide_ratio``
     - cp_wide with 14 units in place of 15
     - 14.11 at tt against 14.25 to 15.75: missed
   * - ``vco_noise_bias``
     - the ring's leg filter capacitor removed (first-pass ring)
     - 86.5 ps at slow against 3 ps: missed
   * - ``vco_noise_ring``
     - the stage tails' length halved (first-pass ring)
     - 9.69 ps at slow against 8 ps: missed
   * - ``osc_reach``, ``osc_gain_ratio``
     - the ring's top band leg halved (first-pass ring)
     - both missed at tt; ``osc_f_high_margin`` still met, so that slip is
       left to these two rows
   * - ``osc_gain_ratio``
     - every fine leg cut to the floor's size (first-pass ring)
     - 2.27 at tt against 0.8 to 1.2: missed
   * - (none)
     - the stage tails 2 um long (first-pass ring)
     - every osc row met at tt: not caught by the osc rows; the noise row
       above catches a tail change in the other direction
   * - ``vwin_hold_margin``
     - the tap resistor between VREF and VWLO 2 um long
     - 5.6 mV at tt against 20 mV: missed
   * - ``vwin_trip_low``
     - the tap resistor under VWLO 100 um long in place of 192 um
     - 0.241 V at tt against 0.30 to 0.43 V: missed (``vwin_trip_high`` too,
       0.685 V)
   * - ``vwin_trip_high``
     - the tap resistor above VWHI 260 um long in place of 204 um
     - 0.703 V at tt against 0.725 to 0.85 V: missed
   * - ``pump_wide_ratio``
     - cp_wide's sink enable driven from GEARB in place of GEAR
     - the wide DN current fell to nothing, ratio 5e-6 at tt: missed.
       ``wide_pump_leakage`` read 0.0022 nA, met, because the DN switch's
       own gating still holds the output off in the narrow gear
   * - ``lsi_threshold``
     - the indicator's leak device twice as wide, in the same copy as the
       next slip
     - 10.2 % at tt against 3 to 7.5 %: missed
   * - ``lsi_force``
     - the force multiplexer's select taken from FRC's complement
     - 0 at tt: missed
   * - ``lsi_clear``
     - the clear device on the source node instead of VA
     - 0 at tt: missed
   * - ``pfd_gain``
     - the UP and DN aligners fed from each other's flip-flop
     - -1.17 at tt against 0.8 to 1.25: missed
   * - ``pfd_min_pulse``
     - the reset path's clear inverter a tenth of its width
     - 506 ps at slow against 120 to 300 ps: missed, and ``pfd_gain`` 2.32
   * - ``pfd_skew``, ``pfd_min_pulse``, ``pfd_gain``
     - DN and DNB swapped at the aligner's outputs
     - skew 11.3 ps, least pulse -182 ps and gain -18.9 at tt: all missed
   * - ``pfd_min_pulse`` and the other pfd rows
     - the phase splitter's inverter a third of its width
     - the bench's edge measures found nothing at slow, so every pfd row was
       reported as not measured, which fails
   * - (none)
     - the window comparator's upper hysteresis device ten times wider
     - with the fixed taps of the time, trip points 0.397 to 0.400 V and
       0.728 to 0.750 V at tt, which the present ``vwin_trip_low`` and
       ``vwin_trip_high`` bands pass: not caught
   * - (none)
     - a TSPC stage of div2_tspc narrowed to 0.5 um (two tries)
     - fmax 2.25 and 2.44 GHz at slow, above ``div_fmax``'s 2.2 GHz: not
       caught; the row guards the band search's top band, which these
       slips leave working
   * - ``hold_settle``
     - the filter's hold switch on VCTRL driven with HOLD and HOLDB swapped,
       so it is open under HOLD
     - 0.233 us at tt against 0.2 us: missed (VCTRL still reaches VHOLD
       through the zero resistor and the C1 node's switch);
       ``hold_vctrl`` 0.0013 mV, met
   * - ``div_ratio``
     - the M1 and M2 code inputs of div5to10 swapped
     - 2 wrong ratios of six at tt against 0: missed, and ``div_fmax`` 0 GHz
       (the bisection found no frequency at which M = 5 divides correctly)
   * - ``bias_startup``
     - the start-up device removed (the planted fault ``bias_no_startup``)
     - 99 us at tt and fast and 1.28 us at slow against 1 us: missed
   * - ``loop_fb_fit``
     - the behavioural ring's fit moved by +1 % and by -1 %
     - 1.07 % and 0.93 % at tt against 0.5 %: missed
   * - ``loop_lock_n10``
     - cp_main's DN leg dead
     - 2594 ppm at tt against 100 ppm: missed
   * - ``loop_gear_peak``
     - the ring 8 % slow
     - 1.141 V at tt against 1.1 V: missed
   * - ``loop_gear_changes``
     - the filter's wide-gear shunt missing
     - 4 changes at tt against 2: missed
   * - (none)
     - the indicator's Schmitt trigger without hysteresis
     - every loop row met at tt: not caught
   * - ``dcc_duty``
     - the integrator's reference input on the upper divider tap
     - the output stopped toggling about 22 ns into the run at tt, 1.0 GHz;
       the bench's edge measures found nothing after that, so ``dcc_duty`` was
       reported as not measured, which fails
   * - ``hold_pulses``, ``hold_vctrl``
     - the PFD's HOLD input tied to VSS in the loop core, so both pumps keep
       running under HOLD (hold bench, tt and slow, 2026-12-22)
     - at tt, 1.26 V of UP or DN against 0.1 V: ``hold_pulses`` missed, while
       ``hold_vctrl`` read 4.40 mV against 5 mV, met, because the hold switches
       keep VCTRL within a few millivolts of the follower. At slow, -40 C
       ``hold_vctrl`` read 5.93 mV: missed, with ``hold_pulses`` (1.22 V) and
       ``hold_settle`` (0.99 us against 0.2 us) missed too
   * - ``hold_indicator``
     - the indicator's clear device on VA removed (hold bench, tt, 2026-12-22)
     - 0.484 V at -40 C and 0.257 V at 125 C against 0.05 V: missed; the other
       hold rows met
   * - ``lsi_attack``
     - the indicator's capacitor drawn 36.6 um square in place of 18.3 um, four
       times its area (lsi bench, slow, 2026-12-22)
     - 0.493 us against 0.3 us: missed. ``lsi_decay`` read 2.23 us against
       3 us, met, so the slip does not reach the decay row
   * - (none)
     - the indicator's leak device 12 um long in place of 4 um (lsi bench,
       slow, 2026-12-22)
     - decay 2.01 us against 3 us: not caught by ``lsi_decay``;
       ``lsi_threshold`` read 2.35 % against 3 to 7.5 %, missed
   * - (none)
     - the Schmitt trigger's lower-threshold PMOS 20 um wide in place of 2 um
       (lsi bench, slow, 2026-12-22)
     - every lsi row met (decay 0.831 us): not caught
   * - ``lsi_decay`` and the other lsi rows
     - the indicator's capacitor drawn 54.9 um square, nine times its area
       (lsi bench, slow, 2026-12-22)
     - GEAR never went wide within the attack run, the bench's edge measures
       found nothing, and every lsi row was reported as not measured, which
       fails. The decay itself was not measured
   * - ``pfd_min_pulse_slow`` and the other pfd rows
     - the flip-flop output stage's pull-up pair 0.8 um wide in place of 8 um
       (pfd bench, slow, 2026-12-22)
     - the bench's edge measures found nothing at slow, so every pfd row was
       reported as not measured, which fails
   * - (none)
     - the same pull-up pair 2 um and 1.2 um wide (pfd bench, slow, two runs,
       2026-12-22)
     - least pulse 214.5 ps and 205.6 ps against 150 ps: not caught by
       ``pfd_min_pulse_slow``; ``pfd_gain`` read 1.34 and 1.43 against 0.8 to
       1.25, missed
   * - (none)
     - div2_tspc's clocked NMOS in the second stage 0.5 um long in place of
       0.13 um (div bench, slow, 2026-12-22)
     - fmax 2.5 GHz against 2.2 GHz: not caught by ``div_fmax``;
       ``div_first_edge`` read 0.524 % against -0.5 to 0.5 %, missed
   * - (none)
     - the master pass gate of every div5to10 flip-flop 0.5 um long in place
       of 0.13 um (div bench, slow, 2026-12-22)
     - fmax 2.375 GHz against 2.2 GHz: not caught, every div row met
   * - ``wide_pump_leakage``
     - cp_wide's UP output switch 30 um wide in 15 fingers in place of 6 um in
       3 (pump bench, fast, the ring extracted, 2026-12-22)
     - 2.97 nA at 125 C against 1 nA: missed (0.027 nA at -40 C); every other
       pump row met
   * - (none)
     - cp_main's PMOS cascode bias resistor 300 um long in place of 150 um
       (pump bench, slow, the ring extracted, 2026-12-22)
     - window top 0.85 V at 125 C against 0.75 V: not caught by
       ``pump_window_high``; every pump row met
   * - ``pump_window_low``, ``pump_window_high``
     - cp_main's NMOS cascode bias resistor 300 um long in place of 93 um, which
       lifts the sink's cascode gate (pump bench, tt at 125 C, the ring
       extracted, 2026-12-22)
     - the window collapses to 0.6 V at both ends: low 0.6 V against at most 0.4
       V and high 0.6 V against at least 0.75 V, both missed; pump_match 6.06 %
       against 5 % missed too
   * - ``osc_range_high``, ``osc_f_high_margin`` and the other osc rows
     - the top band leg with 19 fingers in place of 190 (osc bench, slow,
       1.14 V, on the schematic, 2026-12-22)
     - bands 15 and 16 came out of order at VHOLD, so the bench's figures
       script refused the table and every osc row at -40 C and 125 C was
       reported as not measured, which fails. The run's tuning table gave
       band 31 1.166 GHz at 1.1 V and -40 C. The five mismatch samples gave an
       overlap of 24.1 % against 10 %, met
   * - (none)
     - the band leg of bit 1 with 12 fingers in place of 21 (osc bench, tt,
       1.14 V, two mismatch samples, on the schematic, 2026-12-22)
     - least overlap 14.2 % at 125 C against 10 % and 22.2 % in the samples:
       not caught by ``osc_overlap`` or ``osc_overlap_mismatch``;
       ``osc_reach`` read 1.004 steps against 1.1, missed
   * - ``osc_f_high_margin``
     - the ring's unit reference mirror with 14 fingers in place of 28 (osc
       bench, slow, 1.14 V, on the schematic, 2026-12-22)
     - 1.140 GHz at 125 C against 1.25 GHz: missed, and ``osc_gain_ratio``
       (1.221) too. ``osc_range_high`` read the same 1.140 GHz against
       1.0 GHz, met, so it is not caught by this slip
   * - ``osc_overlap``, ``osc_overlap_mismatch``
     - the top band leg with 290 fingers in place of 190 (osc bench, tt,
       1.14 V, two mismatch samples, on the schematic, 2026-12-22)
     - -53.0 % at 125 C and -36.4 % in the samples against 10 %: both
       missed, and ``osc_reach`` (0.573 steps) too
   * - (none)
     - the ring's unit reference mirror with 56 fingers in place of 28 (osc
       bench, fast, 1.26 V, on the schematic, 2026-12-22)
     - at 125 C the lowest band reached down to 0.477 GHz against 0.5 GHz, so
       ``osc_range_low`` was met. At -40 C the figures script refused the
       table because band 0 did not reach 0.5 GHz between 0.42 and 1.10 V,
       and every osc row was reported as not measured there, which fails

Model and logic rows
--------------------

The model's rows were tried on copies of the model's parameters at tt (the
``params.json`` of a ``signoff sim signoff/robgear.toml model --corner tt`` run on
the schematics) with one quantity changed as a slip would change it, without a new
circuit run, and ``model_agreement`` on the ``settle_n20`` waveforms of a loop bench
run at tt with the model's pump doubled. The logic rows were tried on copies of
``rtl/``.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - row
     - slip
     - what the run gave
   * - ``phase_margin``
     - C2 ten times its measured value
     - 29.2 deg against 50 deg: missed
   * - ``bandwidth_max``
     - the wide pump four times its measured currents
     - 7.77 MHz against 5 MHz: missed
   * - ``bandwidth_wide``
     - the gear switch open (wide-gear resistor equal to R)
     - 5.48 MHz against 2.0 to 2.8 MHz: missed
   * - ``jitter``
     - the ring's white and flicker noise four times their measured density
     - 13.4 ps against 12 ps: missed
   * - ``model_gain_ratio``
     - the N = 10 band's tuning curve twice as steep about VHOLD
     - 1.82 against 0.8 to 1.2: missed
   * - ``lock_time``
     - every pump current a tenth of its measured value
     - 17.9 us against 15 us: missed
   * - ``gear_steady``
     - the Schmitt trigger's hysteresis cut to 2 mV with the pumps at 0.3 of
       their currents
     - 4 gear changes against 2: missed (with the pumps as measured the
       indicator never trips at tt, so hysteresis alone is not seen there)
   * - ``model_agreement``
     - the model's main pump twice the measured currents, against the run's
       own transistor pumps
     - 25.6 % against 20 %: missed (6.3 % with the pump as measured)
   * - ``bandwidth_narrow``
     - cp_main's source leg drawn with two units of the master (the planted
       fault ``cp_main_source_leg_doubled``), a ``signoff sim`` of the model
       bench at tt on a patched copy of the circuits
     - UP 11.3 uA against DN 6.0 uA, 0.795 MHz against 0.5 to 0.7 MHz: missed;
       ``phase_margin``, ``bandwidth_max``, ``bandwidth_wide`` and ``lock_time``
       still met
   * - ``logic_bench``
     - the search keeps the first band that is fast (the planted fault
       ``logic_search_first_fast``)
     - 2 failed cases (cold start at N = 20 at slow, reach at fast): missed.
       At tt the lock wait's time-out and retry with the next band still
       locked, 3.7 us later than without the slip
   * - ``logic_calfail``
     - cal_fail tied low in the sequencer
     - calfail_flagged 0 against 1: missed, and 3 failed cases
   * - ``logic_reset``
     - one register's reset removed
     - 2 unknown outputs after reset against 0: missed

Loop and spur rows
------------------

The loop rows were tried with ``signoff sim signoff/robgear.toml loop --corner tt``
on a scratch copy of the tree with one slip each, on the extracted ring, and the
spur with the pump bench at tt and fast, each at its corner's own temperature. The
patches are in ``tests/faults/``, except for the slip of 2026-12-22, which was
made by hand in its copy. They are not planted faults of CI, because the
loop bench is CI's longest and a fault reruns its row at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - row
     - slip in the scratch copy
     - what the run gave
   * - ``static_phase_error``
     - tests/faults/vctrl_leak_25na.patch: a 20 MOhm leak from VCTRL to ground in
       the filter, 25.6 nA at the 0.511 V lock point
     - the offset moved from -20.2 to +52.2 ps, by 72.4 ps. The leak takes
       I_leak x T_ref = 0.51 fC a cycle, 86.0 ps of UP pulse at the main pump's
       5.94 uA, or 73.7 to 76.9 ps of offset with the PFD's gain of 1.12 to 1.17
       at small offsets (pfd bench at tt). The row (200 ps) still passes at this
       size of leak, as it should
   * - ``static_phase_error``
     - tests/faults/vctrl_leak_100na.patch: the same leak at 4.7 MOhm, 101 nA at
       the 0.475 V lock point of the 34-finger band floor
     - 302.5 ps against 200 ps: missed. The offset moved from -23.9 ps (the CI
       run of f0484e1) by 326.4 ps, where the leak's charge gives 340 ps of UP
       pulse at 5.94 uA, or 333 to 334 ps of offset with the PFD's gain of 1.02
       at offsets of 300 ps. ``static_phase_drift`` stayed met (0.33 ps)
   * - ``static_phase_drift``
     - the settling runs cut back to 150 cycles, their length before the rows
       read a settled window
     - 77.2 ps at N = 10 and 46.8 ps at N = 20 against 5 ps: missed, while
       ``static_phase_error`` (48.6 ps) and ``loop_lock`` (47.5 ppm) passed on
       the tail
   * - ``reference_spur``
     - tests/faults/vctrl_leak_1u5a.patch: a 1.5 uA sink from VCTRL to ground
       in the filter
     - -34.00 dBc at tt and -32.09 dBc at fast against -35 dBc: missed. The same
       sink at 1 uA gave -37.16, -41.29 and -35.27 dBc at tt, slow and fast, met,
       which is what the leak's own first harmonic (2 uA) on C2 with every load
       on VCTRL (1.47 pF at tt) beside R and C1 gives by hand, -37.0 dBc with the
       ring's 327 MHz/V. The bench before this change read -80.59 dBc with 1 uA
   * - ``power``
     - tests/faults/corrector_output_stuck.patch: the corrector's output stage
       takes its gate from VSS, so CLK_SER stays high
     - CLK_SER gave no rising edge in either locked run against 200, power_mw
       was not printed and the row failed as not measured. The supply power
       read 5.32 mW against 5.83 mW intact, which the 18 mW maximum alone would
       have passed
   * - ``loop_lock_tt``, ``loop_lock``, ``loop_correction``,
       ``loop_gear_lock``
     - cp_main's DN output switch removed (2026-12-22, the ring extracted)
     - 385 ppm against 100 ppm in both lock rows, a correction sign of -1
       against 1 and 1663 ppm at the end of the gear run: all missed, and
       ``loop_lock_n10`` (434 ppm), ``static_phase_drift`` (381 ps) and
       ``model_agreement`` (308 %) missed too. ``loop_count`` (0),
       ``loop_gear_returns`` (1) and ``loop_gear_shrinks`` (0.0015) met, so
       the slip does not reach them: the locked runs' ten cycles are too few
       for the one-sided charge to move an edge, and in the wide gear cp_wide's
       own DN switch still pulls the error down. The figures are from the
       copy's second run. Its first stopped after every simulation, in the
       model comparison's plot, on a name that model/agreement.py uses without
       importing it (``os``), so the second ran with that import added; the
       committed file now imports it (note on the model comparison plot's import)

Not tried yet
-------------

These rows have not yet missed their own limit with a figure on a broken copy,
and ``signoff/pending`` lists them under ``row_checks``. The table gives what
was run for each of them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - row
     - why it is still open
   * - ``loop_count``, ``loop_gear_returns``, ``loop_gear_shrinks``
     - met with cp_main's DN switch removed. A slip of their own (the
       indicator's GEAR output stuck, or the divider's M code off by one) needs
       another loop run of about 18 minutes with two processes, which has not
       been made
   * - ``osc_range_low``, ``osc_range_high``
     - each failed only as not measured, when a slip put the bands out of
       order or band 0 out of reach and the figures script refused the table;
       no slip has yet moved either figure past its limit
   * - ``lsi_decay``, ``pfd_min_pulse_slow``
     - failed only as not measured. The slips that kept their benches
       measuring left both rows met (decay at most 2.23 us, least pulse at
       least 205.6 ps at slow)
   * - ``div_fmax``
     - four slips in the two dividers, none of which took fmax under 2.2 GHz
       at slow (at least 2.25 GHz)
   * - ``dcc_duty_mismatch``
     - not run. The mismatch row takes ten samples at two clock frequencies,
       about twenty dcc runs of a minute or more each
