# Loop: behavioural divided clock under-resolved

The first behavioural ring and divider drew the divided clock with a B source,
tanh(30 sin(2 pi phase)), integrated from the tuning curve. With the maximum step at
250 ps the edges were sampled too coarsely, the PFD saw them late by up to 150 ps
from cycle to cycle, and the settling run locked to the wrong phase while the
integrated phase node itself was smooth. A 100 ps step still left 10 to 40 ps of
error at several times the run time. The divided clock now comes from an XSPICE
d_osc with the same tuning table and a dac_bridge with 50 ps edges, whose events
are exact breakpoints, and the edge error against the phase node is under 1 ps.
