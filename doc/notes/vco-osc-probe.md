# osc bench: band 0 probe

Under `signoff sim` the osc runs at -40 C were voided with "the measure t2 found
nothing", although the deck caught the failed measure and retried with a longer
run. Band 0 at -40 C runs at 0.12 GHz, below the 0.2 GHz first guess, so nine
guessed cycles held only six real ones, and signoff voids a run on any failed
measure that other figures use. Band 0 is now found by an 80 ns probe that counts
rising edges with vector operations (no measure), and every later band starts from
its neighbour's frequency, which is always lower, so no measure can miss.

The redesigned deck keeps the rule of no measure that can fail. It has no probe:
the first point starts from a guess of 0.3 GHz and is run again at its measured
frequency, and every later point starts from its lower neighbour.
