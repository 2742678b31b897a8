# logic: sequencer, band search and lock detector

The logic brings the loop up and keeps watch over it. After reset it waits for the
bias, holds the loop at VHOLD, picks the ring's band with a five-step binary search,
releases the loop and waits for the lock-status indicator and the window comparators
to agree that the loop has settled. Everything runs on the 50 MHz reference
(clk_ref) except one small counter clocked by FB, which the search needs to compare
the divided ring against the reference. The RTL is in rtl/, one module a file:
robgear_logic (top), regs, seq, search and lock.

ACQ, GEAR, LO and HI come from analog blocks and are asynchronous to REF, so each
passes a two-flop synchroniser in the top before the logic uses it. Every flip-flop
has the asynchronous reset rst_n (active low), and every output is a flip-flop or a
multiplexer of flip-flops, so nothing is unknown after reset.

## Ports

| port | direction | function |
|---|---|---|
| clk_ref | in | 50 MHz reference, the logic's clock |
| rst_n | in | asynchronous reset, active low |
| fb | in | divided ring clock; clocks the search's edge counter (up to 220 MHz) |
| acq | in | indicator's own decision (ahead of the force multiplexer) |
| gear | in | gear after the force multiplexer, 1 = wide |
| lo, hi | in | VCTRL below VWLO (0.40 V at 1.2 V), above VWHI (0.784 V at 1.2 V) |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register write port, sampled on clk_ref |
| reg_rdata[7:0] | out | register selected by reg_addr (combinational read) |
| hold | out | PFD reset, VCTRL and C1 tied to VHOLD |
| clr | out | empties the indicator's capacitor; follows hold |
| frc, frcv | out | forced gear to the indicator, straight from the register |
| band[4:0] | out | ring band, higher is faster |
| m[3:0] | out | divider modulus, N = 2m |
| rstb | out | dividers run when high; restarted on a REF edge |
| lock, cal_fail, reg_error | out | status |

## Registers

A write takes effect on the clk_ref edge that samples reg_we. Reads are
combinational. An M write is accepted only for 5 to 10. Any other value (4, 11, or
21, which would alias to 5 in four bits) sets the error bit and leaves M, the
sequence and the lock flag alone. The error bit stays set until 1 is written to it.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0x0 | M | [3:0] m | read, write | 10 | divider modulus; an accepted write restarts at the hold and search |
| 0x1 | OVERRIDE | [4:0] band, [5] enable | read, write | 0 | forced band, no search while enabled; every write restarts |
| 0x2 | GEAR | [0] frcv, [1] frc | read, write | 0 | forced gear (frcv 1 = wide); no restart |
| 0x3 | STATUS | [0] lock, [1] cal_fail, [2] error, [3] gear, [4] acq, [5] hold | read; bit 2 cleared by writing 1 | 0x20 | gear and acq are the synchronised inputs |
| 0x4 | BAND | [4:0] band | read | 16 | band now on the ring |
| 0x5 | RELOCK | [7:0] count | read | 0 | losses of lock since reset, saturating at 255 |

Other addresses read 0 and ignore writes.

## Sequence

| state | hold, clr | rstb | length | leaves for |
|---|---|---|---|---|
| BIAS | 1 | 0 | 50 cycles (1.0 us) | SETTLE |
| SETTLE | 1 | 0 | 10 cycles (0.2 us) | SEARCH, or WAIT with the override on or on a retry |
| SEARCH | 1 | steps | 95 cycles (1.9 us) | WAIT |
| WAIT | 0 | 1 | up to 1000 cycles (20 us) | LOCKED, a retry through SETTLE, or FAIL |
| LOCKED | 0 | 1 | while locked | SETTLE and a new search on loss of lock |
| FAIL | 0 | 1 | until a write or reset | SETTLE on an M or override write |

lock is high exactly in LOCKED and cal_fail exactly in FAIL. An accepted M write or
any override write sends every state except BIAS to SETTLE, and so does a loss of
lock, which also counts in RELOCK. The band only changes during SETTLE and SEARCH,
so it never steps while the loop is locked.

The bias block starts in under 1 us at every corner, and the VHOLD follower settles
C1 and C2 in 0.2 us, which gives the first two counts. From an M write the loop is
released 2.14 us later (one cycle for the write, 0.2 us of hold and 1.9 us of
search), against the 2.2 us that the lock-time budget gives these two steps. The
time-out of 20 us is about twice the budget's slowest path to the lock flag (0.3 us
attack, 2 us wide acquisition, 3 us indicator decay, 3 us narrow settling and 2 us
of qualification).

## Band search

The search keeps the fastest band that is still slow at VHOLD, so that the loop
only has to tune upwards after release. It tries bit 4 first (band 16) and decides
one bit a step. A step takes 19 cycles:

1. rstb low for one cycle while the FB counter is cleared,
2. rstb high on a REF edge for exactly 16 REF cycles, so the dividers count ring
   cycles from that edge,
3. rstb low again, and two cycles for the flag to cross the synchroniser.

The FB counter counts FB rising edges up to 16 and then stops. If it got there
before rstb fell, the trial band is fast and its bit is cleared, otherwise the bit
stays. The race is only fair if the sixteenth edge ends 16 whole FB periods, so
div5to10 holds FB high in reset and its first rising edge comes one whole period (N
ring cycles) after rstb rises, plus the divider delay and up to one ring cycle for
the ring's phase at the release. A band therefore reads fast from 0.2 % below to 0.5
% above the target at N = 10 and from 0.04 % below to 0.3 % above at N = 20,
depending on that phase (the model bench's rows search_decision_n10 and
search_decision_n20, bisected with this RTL and each corner's measured first edge).
The resolution of one count in 16 periods is about 0.3 %. The same first edge puts
FB close behind the next REF edge when the loop is released from HOLD (0.6 to 1.8 ns
behind it over every N and corner, because the kept band runs a little slow at
VHOLD).

Band 0 is never tried. If every trial is fast, band 0 is kept and the loop released,
and the loop then has to tune down from VHOLD. That is fine as long as it settles
inside the window.

The counter's clear (fb_clear) is a REF flip-flop that resets the FB flip-flops
asynchronously. It is only released while rstb holds the dividers, so no FB edge can
arrive near the release. For timing, FB is its own clock (4.5 ns at 220 MHz) and
asynchronous to clk_ref. The flag into the synchroniser and fb_clear into the FB
domain can be cut from timing, which is what the synchroniser and the stopped
dividers make safe.

## Lock detection

The loop is locked when ACQ has been low for 100 cycles (2 us) and VCTRL is inside
the window. Lock is judged from ACQ, the indicator's own decision, and never from
GEAR, so a forced gear does not fake or hide lock. Lock is lost at once when ACQ
rises, or when VCTRL has been outside the window for 50 cycles (1 us).

For the loss and for the settled-outside verdict below, HI is ignored while GEAR is
wide, because the wide pump drives VCTRL above the window in every acquisition. LO
always counts, and lock is only ever set with LO and HI both low. We also gate the
lock decision with ACQ directly, because the 2 us counter sees ACQ a cycle late,
and without the gate a lock flag could pulse for one cycle just as ACQ rises.

## Retry and calibration failure

In WAIT the loop gets a verdict when it times out, or when ACQ has been low for 2 us
while VCTRL has been outside the window for 1 us (settled outside). On the first
verdict the sequencer retries once with the neighbouring band, one down if LO is
set and one up otherwise, through SETTLE without a new search. A second verdict
raises cal_fail.

There is no neighbour past the ends, so cal_fail follows at once if band 31 is kept
and VCTRL ends above the window, or band 0 is kept and VCTRL settles below it. With
the override on there is no retry either, and a verdict raises cal_fail. In FAIL
the loop stays released and the flag stays up until an M or override write, or a
reset.

## Testbench

The logic bench (`python3 -m tests.logic.run`) runs the RTL in Icarus under cocotb
with the loop closed around the model's plant (model/plant.py). The harness in
model/cosim.py drives clk_ref, and after every REF rising edge reads hold, clr, frc,
frcv, band, m and rstb, steps the plant over that period, and schedules the FB
edges that the plant returns. Each FB pulse is high for half the FB period or 2 ns,
whichever is less. The plant's ACQ, GEAR, LO and HI at the end of the period are
driven 1 ns before the next REF edge. The harness keeps a trace a period (time,
band, m, hold, rstb, frc, frcv, gear, acq, lo, hi, vctrl, f_vco, lock, cal_fail).

The cases take model/params/{tt,slow,fast}.json, which `make model-params` writes
from the model bench's runs, and the bench stops with an error if one is missing or
garbled. The cold starts and the reach cases run at every corner, band0_fast at
fast, and the other cases at tt. Every case also checks three rules at each period: lock is low three periods
after the plant reports ACQ high (two synchroniser flops and the lock flip-flop),
the band never changes between two locked periods, and lock and hold are never set
together.

| case | what is done | passes when |
|---|---|---|
| cold_start_CORNER_nN | reset at N = 20 and at N = 10, ring preset to band 16 at VHOLD | lock within 40 us, still set 4 us later, band equal to the params' lock_bands (or the next band up when that lies under 0.3 % above the target at VHOLD), mean frequency of the last 1 us within 100 ppm, no cal_fail |
| reach_CORNER | N = 20, ring_scale so that 1.0 GHz lies 0.9 of a band step above the kept band at VHOLD | that band kept (or the next, as above), lock within 100 ppm, no cal_fail |
| n_steps | N 10 to 20 and back, then up and down through every N by one step, by M writes while locked | HOLD within 3 cycles of each write, five search steps, lock again with that N's band and frequency |
| slow_ring | ring_scale so that band 31 gives 90 % of 1.0 GHz at 1.1 V | band 31 kept, no lock, cal_fail (printed as calfail_flagged) |
| band0_fast | N = 10 at the fast corner, ring_scale raised if needed so that the target lies midway between 0.40 V and VHOLD on band 0 | band 0 kept, lock within 100 ppm, no cal_fail |
| forced_gear | forced wide while locked, relock at N = 10 forced wide, relock at N = 20 forced narrow, then a 3 % ring step in the forced narrow gear | frc and frcv follow the register, lock held under forced wide, lock regained in both, and after the step ACQ high, lock lost and regained while GEAR stays narrow |
| bad_m | M writes of 4, 11 and 21 while locked | error bit set, M still 10, no hold, lock and band unchanged, error cleared by writing 1 |
| drift | ring_scale ramped over 80 us until the kept band needs 50 mV above the window top | lock lost through the window (ACQ low before), a new search, lock regained within 100 ppm, RELOCK reads 1 |
| railed_ring | ring_scale so that band 31 gives 0.998 GHz at 1.1 V, where the UP currents fade | band 31 kept, no lock, cal_fail, the ring ends short by less than 1 % |
| unreachable_override | override to band 0 at N = 20 while locked, then the override cleared | no lock and band 0 throughout, cal_fail at the time-out, lock regained after the clear |

The drift ramp is slow on purpose. A ramp of 6 % in 10 us pushed the narrow loop's
phase error past the indicator's threshold, so lock was lost through ACQ before
VCTRL reached the window top, and the case would not have shown the window rule.

The bench prints a line a case, then `failures` (failed checks over all cases),
`calfail_flagged` and `reset_unknowns`. A case that raises, a missing tool or file
or a results file short of cases stops the bench with a non-zero exit. The
lock-time and decision runs of the model bench use the same harness through
`model.cosim.lock_time` and `model.cosim.search_decision` (`python3 -m model.cosim
--params FILE --case lock_time|decision --out DIR`), and model/figures.py turns the
lock-time trace into each N step's lock time and gear changes.

The reset test (tests/logic/reset_tb.sv) is a plain testbench for Icarus
(`iverilog -g2012`, then `vvp`). It holds rst_n low with every input known and FB
running, and counts output bits that are X or Z, reg_rdata at all 16 addresses,
four cycles into reset and again four cycles after release.

The planted fault tests/faults/logic_search_first_fast.patch makes the search end
one band above the boundary it found, so it keeps the first band that is fast.

## Results

From `python3 -m tests.logic.run` with the parameters of `make model-params` run on
the work tree of this issue's commit (the model's plant on parameters measured with
the drawn ring extracted and the other blocks' schematics), so these are model
figures. The run took 7 s of CPU (user and system).

| case | result | simulated |
|---|---|---|
| cold_start_tt_n20, _n10 | pass, lock at 6.6 us on bands 18 and 2 | 10.6 us each |
| cold_start_slow_n20, _n10 | pass, lock at 6.7 and 6.5 us on bands 23 and 4 | 10.7, 10.5 us |
| cold_start_fast_n20, _n10 | pass, lock at 6.5 and 6.8 us on bands 15 and 0 | 10.5, 10.8 us |
| reach_tt, reach_slow, reach_fast | pass on bands 18, 23 and 15, VCTRL 0.516, 0.530 and 0.642 V | 10.5 to 10.6 us |
| n_steps_tt | pass, lock 4.2 to 5.8 us after each of the twelve writes | 119.0 us |
| slow_ring_tt | pass, cal_fail at 23.2 us | 23.2 us |
| band0_fast_fast | pass, band 0 at 493 MHz at VHOLD, ring_scale raised to 1.024, VCTRL settles at 0.443 V | 9.2 us |
| forced_gear_tt | pass | 25.1 us |
| bad_m_tt | pass | 9.7 us |
| drift_tt | pass, lost at VCTRL 0.779 V, relocked on band 22 | 91.6 us |
| railed_ring_tt | pass, ring ends 2000 ppm short at 1.190 V | 23.2 us |
| unreachable_override_tt | pass | 36.4 us |

failures = 0, calfail_flagged = 1 and reset_unknowns = 0. The planted fault
tests/faults/logic_search_first_fast.patch, applied to a copy by signoff's fault run
in CI, must turn the logic bench's failures above zero, and did in the CI runs of
97aede2 and ce12c2c (doc/ci_runtime.rst).

`yosys -p "read_slang rtl/*.sv; synth -top robgear_logic"` maps the logic to 498
generic cells, 86 of them flip-flops, with no latches.
