# div5to10: the first FB edge a few cycles after RSTB

The count was preset to 2 in reset, so FB first rose on the first counting edge, 2.3
to 2.8 ring cycles after RSTB (the div bench printed "first FB on Q edge 2" for every
M). The band search races FB's 16th edge against the 16th REF cycle, so it saw 15 FB
periods plus those few cycles and called a band fast from about 0.95 of the target.
On silicon the kept band would have been one or two bands low and the loop would have
locked near the window top. Neither the plant (first edge a whole period after
release) nor the loop bench's search (a plain frequency comparison) could see it.

Fix: reset now holds the state just after an FB edge, that is count 1 with tc and
the output flop set (FB high in reset). FB then falls two counting edges after
release and rises M edges after the count starts, one whole FB period after RSTB.
The output flop is also clocked straight from div2_tspc's Q and QB rather than from
ckp, which took 0.2 ns off the path from the ring's edge to FB at slow (0.71 to
0.50 ns). That delay adds to the first edge and moves the search's decision by
delay x f / 16N.

What is left is the release phase. div2_tspc starts at once when RSTB rises while CK
is high and waits for the next CK edge when it is low, so the first edge moves by one
ring cycle over the phase, from about d - 0.5 to d + 0.5 cycles after N, where d is
the chain's delay in cycles. On the div bench at slow this is -0.20 to +0.74 cycles at
M = 5 and +0.10 to +1.04 at M = 10, which moves the decision by at most 0.46 % and
0.32 % (row div_first_edge; the model's search_decision rows read the same through
the RTL). The benches sample 16 phases, so the true extreme can lie up to a sixteenth
of a cycle beyond the sampled one (0.04 % of the decision at N = 10).

The model bench's first run (16 phases at N = 20, tt) found one more fault: RSTB rising about
0.1 ns before CK fell cut div2_tspc's first evaluation short and left its node S
floating near mid-supply through CK low. Stage 1 took S as high, the next CK edge was
lost, and the first FB edge came two cycles late (21.97 cycles, a decision 0.62 %
off). A weak keeper on S (0.3/0.5 um) now settles S to a rail; div_fmax still reads
2.5 GHz at slow.

The planted fault div_first_edge_early puts the old preset back in a copy.
