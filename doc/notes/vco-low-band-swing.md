# vco: ring swing at the low bands

An early sizing with 192 um/0.13 um pull-ups swung a ring node only from 1.13 V
down to 0.56 V at band 0, tt, 125 C, 1.14 V, so vco_buf never toggled and the
bench read no frequency. In this NMOS-starved ring a node keeps falling until
the stage two places on has fallen to its own trip point, so it falls about
twice VDD minus the trip point, and the trip point is VDD less the pull-up's Vgs
at the tail current. At the low bands that Vgs is a weak-inversion one, about
0.3 V when hot.

The pull-up is now 60 um/0.26 um (weaker per unit of tail current) and the node
load comes mostly from the NMOS gate (96 um/0.26 um). A ring node at band 0 now
falls to 0.42 V at ff, 125 C, 1.26 V, the worst end (the first cut reached
0.56 V there). A stronger pull-up
would buy top-band speed at the slow corner but costs this margin, which is why
the slow corner's band 31 stops at 1.23 GHz.
