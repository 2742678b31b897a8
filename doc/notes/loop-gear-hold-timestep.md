# Loop bench: gear run stopped at fast on the HOLD input

On the ring's second pass the gear run at the fast corner stopped 364 ns into the
run with "Timestep too small ... trouble with node hold". The static logic inputs
(HOLD, FRC, FRCV and, in the locked runs, the band and divide codes) were sources
behind 1 kOhm with nothing on the node but the gates' own charge. Each now has
20 fF of wire from its driver, as a line from the logic would, and the same run
passes that point and completes. A largest step of 0.5 ns in place of 1 ns also
passed the point, at more cost a run.
