# vco: smaller tails widen the range but flatten the top band

The third recorded attempt cut the stage tails and the sum diode from 244 to
184 um (1 um long), which raises the ratio of the top band's frequency to the
bottom band's at a given corner by about 6 %. It met f_high (1.279 GHz at slow,
125 C, 1.14 V) and both noise rows at slow (bias 2.62 ps, ring 6.29 ps), but at
125 C and 1.14 V the osc bench read an overlap of -5.6 % (band 0 to 1), a reach
of 1.00 steps and a gain ratio of 1.48 (`signoff sim signoff/robgear.toml osc
--corner slow` on a scratch copy).

The smaller tail spends most of the cycle in triode, and at ss and 125 C its
resistance caps the stage's speed: band 31 tuned over only 3.4 % of its
frequency across the window, against 11.4 % at band 0. Kvco at the 1.0 GHz lock
point fell to 199 MHz/V, so the gain ratio rose, and the steep low bands no
longer overlapped.

The tails went back to 244 um. The top end now comes from the two upper band
bits, which carry more than binary weight, and from a unit current that leans
more to the constant-gm part.
