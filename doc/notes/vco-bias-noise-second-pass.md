# vco: bias-path noise of the second pass

The third recorded attempt, with 184 um tails, read 2.62 ps of bias-path
jitter at slow. Going back to 244 um tails for the osc rows (fourth attempt)
raised it to 3.65 ps at tt, 3.16 ps at slow and 3.66 ps at fast against the
3 ps row (`signoff sim signoff/robgear.toml vco_noise --corner tt,slow,fast`).
With 244 um tails the frequency follows NSUM at 4.2 MHz/mV at slow against
3.3 MHz/mV, so the same NSUM noise gives 25 % more jitter, and the heavier B3
and B4 legs carry more of the current at the 1.0 GHz bands.

The fifth attempt, the ring now in circuits/vco.spice, doubled the source
resistors of every leg, of the reference and of the fine mirror (0.1 V at tt)
and made the sum diode three devices of 732 um / 1 um. It reads 3.14 ps at tt,
2.74 ps at slow and 3.12 ps at fast. The three-device stack gained less than
its gate area suggests: its bottom device, which works in triode, gives 1.33 ps
at fast and the three together 2.0 ps, against 2.3 ps for two.

With the row missed on three recorded attempts, this pass stops here. What
is left at fast is spread over the sum diodes (2.0 ps), the legs (about
1.6 ps), the fine path (1.2 ps) and the filter resistor (0.74 ps). Each of
them has a cost: the legs keep 0.31 V at ss, -40 C, 1.14 V against a VDSAT of
0.21 V, a longer filter resistor adds leakage offset at ff and 125 C, and a
wider sum diode moves the tails' current, where band 0 at fast has 1.5 % to
spare and band 31 at slow 1.2 %.
