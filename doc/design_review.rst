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
     - Hold at VHOLD = 0.45 V near the window bottom, band step at most 0.8 of the
       window's tuning above VHOLD, reach at least 1.1 steps. The retry takes the
       neighbouring band.
     - osc bench, row ``osc_reach`` at every corner. The model case with the
       target 0.9 step above a band comes with the model.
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
     - The vwin comparators flag VCTRL outside 0.40 to 0.75 V. Lock needs the
       narrow gear for 2 us and VCTRL inside the window.
     - vwin bench (trip points). The cocotb cases (railed 0.2 % off, temperature
       drift, unreachable band) come with the logic.
   * - R4
     - The band legs mirror a plain 10 uA reference, whose noise alone gives about
       32 ps of jitter against a 12 ps row.
     - high
     - The legs' bias gate is RC-filtered far below the loop bandwidth, with a
       start-up bypass, and the bias path gets its own jitter line.
     - The filter is in circuits/vco.spice. The noise bench of the bias path and
       the model's jitter by source come with the model.
   * - R5
     - Jitter was budgeted at the typical corner, but at the slow corner with the
       loop gain at 0.6 of nominal it misses unless the ring's flicker corner is
       below about 0.8 MHz.
     - medium
     - Budget at the slow corner, keep the narrow-gear gain at least 0.8 of
       nominal, ring at most -100 dBc/Hz at 1 MHz (tt) and -98 (slow).
     - The model's jitter row at every corner, when the model lands.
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
     - Window 0.40 to 0.75 V and the wide pump without cascode. The plan's Kvco of
       about 150 MHz/V with a 1.33 uA pump unit became 267 MHz/V on the ring, so
       the unit is 0.75 uA for the same loop gain.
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
     - ``model_agreement`` row, with the model.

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
       model.
     - Not built yet (logic and model); listed in ``signoff/pending``.
   * - S3
     - Lock was judged from GEAR, which the forced-gear register overrides, so a
       forced wide gear never locks and a forced narrow gear always does.
     - medium
     - lsi brings the Schmitt trigger's own decision out on ACQ, ahead of the
       force multiplexer. The logic judges lock from ACQ and uses GEAR only for
       the pump and the filter.
     - lsi bench (force check, ACQ follows VA while GEAR is forced). The logic's
       forced-gear cases come with the logic.
   * - S4
     - At N = 10 on a fast corner band 0 can be fast at VHOLD yet lock inside the
       window, and the search would flag a calibration failure on a good
       oscillator.
     - medium
     - When band 0 is fast at VHOLD, keep it and release the loop, and raise the
       failure only if VCTRL then settles below the window. An N = 10 case at the
       fast corner goes into the logic bench.
     - Not built yet (logic); listed in ``signoff/pending``.
