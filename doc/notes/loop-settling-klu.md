# Loop: KLU in the settling runs, tried and not kept

The whole-deck runs use the KLU solver, so we tried it on the settling decks too. On
the settle_n20 deck at tt, run side by side with the default solver, it gave the
same time points (18400 against 18387) and figures (lock_error_ppm 52.35 against
52.28) in 160 CPU seconds against 179. The loop bench at tt with KLU in its
settling, tuning and corrector decks moved the corrector run's end drift from 0.4 to
1.7 mV and the N = 10 lock point by 0.1 mV, so the tuning and corrector decks went
back to the default solver at once.

In the CI run of commit 02c4c86 the gear run at fast then stopped 52 ns into the run
on a time step too small, with no node named, and every loop row at fast had no
value. The same deck ran to its end with the default solver in every CI run before.
A tenth of the settling runs' CPU time does not pay for a run that can stop at one
corner, so the settling decks are back on the default solver, and with them the loop
bench's figures are the same as before the change.
