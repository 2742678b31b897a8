# lsi: three short circuits in place of one long run

The lsi bench cost about 126 CPU seconds a corner at tt. Its main run carried the
attack, Schmitt and force instances for 4 us with the step held to 0.5 ns, and only the
Schmitt ramp needed the whole 4 us. The attack instance has decided its rows once GEAR
has fallen (0.73 us after the switch to lock pulses at tt), and the force instance is done
at 1.5 us.

The deck now has three circuits. The main run holds the attack and force instances and
stops at 2 us once GEAR_A is low, or runs on to 4 us, so that a decay up to the row's
3 us limit is still seen. The Schmitt instance gets its own run with the unchanged 4 us
ramp. Each threshold step runs for 0.3 us and takes VA's slope between pulses 5 and 15
instead of 5 and 25. Every run limits the step to 2 ns, since the pulse breakpoints set
it on the edges. The supply and bias-current figures are taken over the last 0.2 us of
the main run instead of 3.5 to 4 us, which moved them by under 0.2 %.

Over tt, slow and fast the threshold moved by 0.003 points or less, the attack by under
1.5 ns, and the decay by up to 20 ns (0.733 to 0.754 us at tt, one lock-pulse period
later) against its 3 us limit. The bench now takes 54, 37 and 38 CPU seconds at tt, slow
and fast, against 126, 108 and 117 (schematic, `signoff sim signoff/robgear.toml lsi
--corner CORNER`).
