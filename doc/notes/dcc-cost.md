# dcc: 20 ps step limit in place of trtol=1

The corrector bench ran at trtol=1 and cost about 130 CPU seconds a run at 1 GHz and 143
s at 0.5 GHz. With 26 runs in CI it was the largest share after the loop. At the default
trtol and a 200 ps step limit the same run took under half the time, but the duty of
successive 8-cycle windows wandered by up to 0.5 % and VD settled 3 mV lower than at
trtol=1 (40 % input, tt, 1 GHz, twelve windows). The window mean of CLK_SER wandered
with it, so the error was in the simulated edges and not only in the crossing
measurement. With the step limit at 20 ps and the default trtol the settled windows
followed the trtol=1 run to within 0.08 % and VD to within 0.7 mV, in 36 CPU seconds
against 63. A 40 ps limit cost about the same, and one window still fell 0.3 % low. The
limit is 20 ps at both rates, since the corrector's ramps are set by its limiter
currents and not by the clock rate. The KLU solver saves about another 7 %.

We also tried windows of four cycles, which would have stopped each case earlier. The
corrector's loop dips by 0.3 to 0.4 % after its first overshoot and then creeps back
over some 40 ns. Four short windows agreed at the bottom of that dip, and the 60 % input
read 49.98 % against 50.42 %, so the windows stay at eight cycles and the rule for
settling is unchanged.

The run now costs about 71 CPU seconds at 1 GHz and 93 s at 0.5 GHz at tt, and 59 to 80
s at slow and fast. duty_pct moved by 0.07 % or less at every corner and rate and in the
two mismatch samples that were rerun, and settle_us did not move. edge_ps now reads 2 to
9 ps higher, because the fast clock edges at CLK_SER get fewer steps than at trtol=1 and
their 10 % and 90 % crossings are interpolated on a coarser grid. No row reads it.
