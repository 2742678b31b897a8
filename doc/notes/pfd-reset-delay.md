# pfd: reset loop too slow

The first cut cleared the flip-flops through a NAND of both outputs, three inverters and a NOR with HOLD, and the least UP/DN pulse came out at 443 ps at tt. Each gate in that loop took 60 to 90 ps with its fan-out, so the gates alone already gave more delay than the 150-250 ps window allows. We replaced the chain by one AOI (both outputs and HOLD) and one driver for the active-high clear, which brought the least pulse to 189 ps at tt, 260 ps at slow and 136 ps at fast. Any further trim of the pulse should be done by sizing this loop, not by adding stages.
