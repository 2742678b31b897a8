# dcc: start-up slewing of VD

The bench's operating point is solved with the clock stopped, so SENSE sits at a rail and the integrator pins VD near 0 V before the first edge.
The first cut used an undegenerated weak-inversion PMOS pair with 2 pF on VD, which slews at only about 1.3 V/us, and the output duty was still 10 % off after 0.3 us.
Slew rate over loop bandwidth is fixed by the pair's gm/I, so we degenerated each side with 60 kOhm of rppd, which lets a smaller Cint give the same bandwidth.
With the final 1.26 pF, VD slews at about 2 V/us and the duty is inside 50 +/- 2 % after 0.37 us at tt and 1 GHz.
