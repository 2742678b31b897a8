# pfd: aligner skew close to its row at ss, -40 C

At ss, -40 C, 1.14 V the pfd bench gave 9.52 ps of skew between DN and DNB, against
the 10 ps of pfd_skew, where we want 9 ps at most. All of it came from the falling
edge of the flip-flop output. When q rises, OUT and OUTB crossed within 1 ps at
every corner, but when q falls, OUT fell 3.4 to 9.5 ps after OUTB rose. On that edge
c rises through the pass gate, which leans on its PMOS, while t falls through the
NMOS of Xtrue, and the PMOS lags the NMOS most with ss devices in the cold.

Xtrue's NMOS is now 1.25 um instead of 1.5 um, so t falls together with c. The skew
on q's falling edge now runs from -2.2 ps at ff, 125 C, 1.14 V to +2.2 ps at ss,
-40 C. In a scratch copy of the bench's first run at tt, fast and both crossings we
also tried Xtrue at 1.2, 1.3 and 1.4 um (worst skew 3.3, 3.9 and 6.9 ps),
the pass gate's PMOS at 4 and 5 um (3.2 and 3.3 ps) and the output inverter's NMOS at
2.5 um (4.5 ps). The last three shorten the least pulse at fast by 2.6 to 4.7 ps,
toward the 120 ps floor of pfd_min_pulse, while a weaker Xtrue NMOS lengthens it by
about a picosecond.

pfd bench on the schematic (`signoff sim signoff/robgear.toml pfd --corner
tt,slow,fast`, the crossings as in "Range crossings"):

| case | skew before (ps) | skew after (ps) | least pulse after (ps) | gain after |
|---|---|---|---|---|
| tt | 5.80 | 0.95 | 188.9 | 1.017 to 1.166 |
| slow | 7.72 | 1.35 | 261.2 | 1.019 to 1.154 |
| fast | 3.68 | 0.53 | 137.5 | 1.009 to 1.101 |
| ss, -40 C, 1.14 V | 9.52 | 2.18 | 253.3 | 1.020 to 1.148 |
| ff, 125 C, 1.14 V | 4.00 | 2.15 | 171.0 | 1.014 to 1.156 |

The least pulses grew by 1.1 to 2.3 ps and the gains moved by less than 0.006. The
PFD holds no resistor or capacitor of the kit, so the passives' crossings read the
same as slow and fast.
