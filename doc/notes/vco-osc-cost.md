# osc bench: window ends alone in mismatch samples, and a start for the op

The osc bench cost about 100 s a run in the last CI run, 17 runs and 29 CPU
minutes. Each run measures some 93 points over about 108 transients of 3.2
guessed cycles, and each transient starts with its own op.

The five mismatch samples are judged on the band overlap alone, which reads
only the window ends of every band. The deck now tells a sample run from a
corner run by the mismatch shift of one of its own load devices (`delvto` and
`factuo`, which the kit sets to exactly 0 and 1 at a corner), leaves out the
VHOLD points and the finer sweep there, and writes `mismatch_draw 1` in the
table. osc_figures.py then prints the range and overlap figures only, and
fails if the deck's finding disagrees with signoff's SIGNOFF_SEED. A sample now
runs about 73 analyses in place of 110, and its window-end points come out
the same as before, since every point still starts from the same guess.

The op of each point was the other repeated cost. With the band legs that are
off and the start-up detector's TM held by leakage alone, the op from the
default start often took its 100 Newton iterations and then gmin stepping, 175
to 325 iterations an op on average at the ends of tt. Nodesets on those nodes (TM and TMB,
and NL1 to NL5 at VDD) let most ops at tt, -40 C, 1.26 V and 125 C, 1.14 V
converge in about 50 iterations, and those at slow, -40 C, 1.14 V without gmin
stepping. They do not help at the other ends, and at tt, 27 C, 1.2 V, where the plain start
converged without gmin stepping, they send 89 of the 108 ops to gmin stepping.
`option noopiter` was tried as well and saved less (22 % of the op iterations
over the tt ends, against 47 % with the nodesets).

Over the four ends of tt the total Newton iterations fell from 414 000 to
366 000 with the same transient steps. Every point at the ends of tt, slow and
fast came out within 0.0024 % of its value before, and the largest change in a
printed figure was reach_steps_min at tt, 125 C, 1.14 V, 1.2775 to 1.2777
(+0.014 %). Two mismatch samples gave the same overlap to five digits. With
each old and new deck run side by side, the ngspice CPU time at the four ends
of tt fell from 218 to 197 s, and that of a sample from 53 to 36 s. At slow and
fast it was the same within the scatter (208 and 222 s before, 211 and 226 s
after), and the plain tt point, 27 C, 1.2 V, which CI does not run, rose from
43 to 54 s. Single runs on the shared machine scatter by 10 % or more, so the
iteration counts are the better guide.

The rounding of the crossing count (see the note on the crossing count) still repeats
about a sixth of the transient steps, and the 1.7 guessed cycles of start-up
ahead of every count are still spent at every point, since any change to either
moves the overlap, reach and gain ratio by more than 0.1 %.
