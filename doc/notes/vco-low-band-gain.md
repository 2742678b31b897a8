# vco: Kvco/f_out at the low bands

With band and fine floors of equal size, Kvco/f_out over the window fell to about
0.26/V at band 0 against 0.37/V in the middle bands at ff, -40 C, 1.26 V, and
the gain ratio 2 x Kvco(0.5 GHz) / Kvco(1.0 GHz) read 0.76 there. The ring's own
gain d ln f / d ln I is lowest at the small tail currents of the low bands
(about 0.5 against 0.7), and at ss, 1.14 V it also drops at the top bands, where
the pull-up limits the period. The fine floor is now 7.5 units against a band
floor of 5, which widens the low bands. The gain ratio now spans 0.84 (fast,
125 C, 1.26 V) to 1.19 (slow, 125 C, 1.14 V). The floor ratio moves both ends
the same way, so it cannot narrow that span.
