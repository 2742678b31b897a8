# div5to10: reset release against the first clock edge

RSTB reaches div2_tspc and div5to10 together, and div2_tspc sends its first rising edge
one VCO cycle or less after RSTB rises (0.27 ns in the bench at 1.0 GHz). A counter
released directly by RSTB would have raced that edge, so some bits could count it and
others not. RSTB is therefore taken into a flip-flop on the falling CK edge, and the
counter is released from its output. The falling edge comes a whole VCO cycle after the
first rising one, so the release is clean and the count to the first FB edge is fixed.
