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

With the 20 ps limit duty_pct moved by 0.07 % or less from the trtol=1 runs at every
corner and rate and in the two mismatch samples that were rerun, and settle_us did not
move. edge_ps reads 2 to 9 ps higher, because the fast clock edges at CLK_SER get fewer
steps than at trtol=1 and their 10 % and 90 % crossings are interpolated on a coarser
grid. No row reads it.

At 0.5 GHz the clock's own figure might allow a coarser step, so the limit was tried
again there (tt, both inputs). About three quarters of the time points sit at the 20 ps
limit, and the rest gather at the clock edges. With a 30 ps limit the windows stayed steady and the run took 10 % fewer
Newton iterations, but the two duties moved by 0.03 % and edge_ps read 62 ps against 55.
With 25 ps the 60 % case moved by 0.05 %. With 40 ps the windows of the 60 % input
wandered between 50.37 and 50.57 % and never met the settling rule in 41 windows, at
twice the cost. The gear method kept the windows steady up to an 80 ps limit, but its
error control took as many time points as the trapezoidal rule at 20 ps, and duty_pct
read 0.14 % higher. The trapezoidal rule with xmu=0.4 and a 40 ps limit still wandered
by 0.1 %. The limit therefore stays at 20 ps at both rates.

The control block now takes the supply and the clock period from .csparam in place of
an operating point, reads the deck only once for the 40 % input, and takes 17 measures a
window in place of 25, since each rise ends one cycle and starts the next. With the save
that `delete all` had dropped (see the note on it) this removes about 1 CPU second a run
(a reading of the deck and an operating point alone take 0.7 s) and half the system
time, and no printed figure changed in any digit. The transient itself is unchanged and
takes over 95 % of a run. A run costs about 39 to 44 CPU seconds at 1 GHz and 43 to 58 s
at 0.5 GHz at tt, and 43 to 58 s at slow and fast, on a machine with a load average of
5 to 6. Run beside a copy of the previous deck at the same time, the new deck was faster
in seven of twelve pairs and slower in five, since the load moved a run's time by up to
10 %, more than the cut.
