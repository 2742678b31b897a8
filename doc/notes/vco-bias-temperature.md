# vco: band overlap and range against the constant-gm bias

The first sizing (tt overlap 39 %, Kvco 164 MHz/V, 0.31 to 1.48 GHz) failed the
corner rows: at ff, 125 C, 1.26 V band 0 started at 0.64 GHz and the overlap fell to
14 %, and at ss, -40 C, 1.14 V band 31 ended at 0.92 GHz. IB_VCO comes from a
constant-gm reference, so the band step follows 1/(mobility x R^2) (8.3 uA at -40 C,
13.0 uA at 125 C at tt) while the fine V-to-I follows 1/R, and the ratio of step to
span moves by about 1.4 over the rows. We widened the fine span to put tt overlap
near 48 %, removed the one-unit base leg in favour of a small fixed floor device and
raised the unit leg current from 20 to 24 uA. The cost is a Kvco of about 270 MHz/V
at 1 GHz, tt, which the loop design must take from the osc bench rather than from
the 150 MHz/V of the first plan.

This applied to the first cut. The redesigned vco takes the unit current from
a mix of the constant-gm input and a Vth/R current, and its Kvco follows the
band current (see the note on the unit-current spread).
