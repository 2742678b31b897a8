# pfd: UP - DN larger than the phase error

With FB 300 ps late, UP minus DN came out at 382 ps at tt, and at 20 ps of error it was 31 ps. The flip-flop output was a NAND of set and its own complement, so Q could fall only after the complement had risen again, and in the flip-flop that fired first the complement had fallen further. The aligner added the same kind of error, because its first stage was too slow for the narrow (least) pulse to settle. Q is now pulled low by the active-high clear alone, with the set/complement pull-down left as a small keeper, and the aligner's first stage has a 3 um NMOS. UP minus DN is now 306 ps at 300 ps and 23 ps at 20 ps (tt), and what is left comes from the narrow pulse not reaching the rails.
