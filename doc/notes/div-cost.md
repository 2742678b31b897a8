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
signoff/robgear.toml div --corner CORNER`), and the bench now takes 150, 167 and 193 CPU
seconds there against 331, 244 and 275. The six search steps, at about 13 s each at tt,
are now the larger part of the cost.
