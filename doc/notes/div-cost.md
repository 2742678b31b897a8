# div: step and tolerance by what each run measures

The divider bench cost about 330 CPU seconds a corner at tt in twelve runs, every one
with its step held to a fiftieth of the input period. Only the M = 10 run times edges
(delay_ps and the supply window), and the other five code runs only count FB edges at 1
GHz, far below the chain's fmax of about 3.5 GHz at tt. Those five now run with a tenth
of a period as the step limit and trtol=50, and the counts came out the same. The search
runs keep the default tolerance, since their verdict depends on the chain's timing near
its limit, and take a twentieth of a period as the step limit, which gave the same fmax
at every corner. The M = 10 run is unchanged. The KLU solver saves a little more on
every run.

The bisection still takes six steps from 1 to 5 GHz, so the figure keeps its 63 MHz
resolution, which matters at slow, where fmax is 2.4375 GHz against the row's 2.2 GHz.
Every figure came out the same as before at tt, slow and fast (schematic, `signoff sim
signoff/robgear.toml div --corner CORNER`), and the bench then took 150, 167 and 193 CPU
seconds there against 331, 244 and 275.

A second pass cut the span of every run. The reset was held for at least 2 ns, which is 6
to 10 input cycles on the search runs, and one cycle is enough, since the operating point
already has the chain in reset. Eight input cycles were allowed for the first FB edge,
which comes 2.7 to 4.3 cycles after RSTB wherever the chain divides, so every run went
on for about four cycles after the last edge it reads. Six are allowed now. The
operating point of every job also gave up on its plain Newton solve after 100
iterations before gmin stepping found it, so `noopiter` skips that solve. The first
job's operating point came out the same to 15 digits. A search run now takes about 890
time points at tt instead of 1140. The steps of the search and M = 10 runs were left as
they were (see the note on the search and timing steps). A step limit of a fifth of the period on the other code
runs gave 7 % fewer time points but no fewer iterations, so they keep a tenth.

Every figure came out the same at tt, slow and fast, and so did every line the passing
runs print. The bench now takes 55 600, 54 500 and 57 100 Newton iterations at tt, slow
and fast against 64 200, 61 400 and 66 400 for the old deck, 11 to 14 % fewer. CPU time
on the shared machine moved by more than that from run to run. With ngspice alone on the
deck that signoff writes, back to back, the new deck took 104, 114 and 95 s against 117,
111 and 123 s, and through `signoff sim` it took 126, 118 and 106 s against 115, 132 and
134 s, so the iteration counts are the better measure of this cut.
