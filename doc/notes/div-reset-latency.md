# div5to10: first FB edge after reset

The first cut cleared all four count bits in reset. The down-counter then ran from 0
through 15 before it reached the terminal count, so FB first rose on the 16th CK edge
after RSTB and every run of the divider bench spent 32 input cycles waiting for it
(8 minutes at tt for the eight runs). We now preset the count to 2 with a set flip-flop
on bit 1. FB rises on the first counted edge, the 2nd rising CK edge after RSTB behind
div2_tspc, and the bench takes under 4 minutes at tt.
