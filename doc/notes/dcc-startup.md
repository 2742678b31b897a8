# dcc: start-up slewing of VD

The bench's operating point is solved with the clock stopped, so SENSE sits at a rail and the integrator pins VD near 0 V before the first edge.
The first cut used an undegenerated weak-inversion PMOS pair with 2 pF on VD, which slews at only about 1.3 V/us, and the output duty was still 10 % off after 0.3 us.
Slew rate over loop bandwidth is fixed by the pair's gm/I, so we degenerated each side with 60 kOhm of rppd and cut Cint to 0.66 pF for the same bandwidth.
VD now slews at about 3.8 V/us and the duty is inside 50 +/- 2 % within about 0.3 to 0.55 us at tt.
