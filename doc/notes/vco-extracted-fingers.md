# vco: the extracted ring's fingers joined by ng ran 22 % fast

Magic extracts each finger of the drawn ring as a transistor of its own, about 1,700
devices where the schematic has 70, which would make every loop run several times
slower. layout/fingers.py joins them. Its first form wrote each transistor as the
schematic does, the total width with ng fingers and the summed junction areas. On
the ring bench at slow, 125 C, 1.14 V that ring ran at 1.441 GHz, faster than the
schematic (1.295 GHz) with no wiring at all, against 1.178 GHz for the separate
fingers.

Cause: the extracted devices carry pre_layout=0, which takes the model's own estimate
of the wiring off the overlap capacitance, and the kit's model divides its fringe
capacitance by ng. A single 96 um / 0.26 um NMOS at 0.6 V showed 184 fF of gate
capacitance written with ng=24 and 221 fF as 24 fingers of 4 um (ngspice .ac at
1 MHz, tt). Without pre_layout=0 the joined ring ran 1.145 GHz, 3 % slow, because the
model's estimate then adds to the extracted wiring.

Fix: each transistor is one finger repeated by m, with the fingers' mean junction
areas and perimeters and pre_layout=0 kept. The same NMOS gives 220.8 fF either way,
and the ring at slow runs 1.174 GHz against 1.178 GHz for the separate fingers. The
schematic still writes ng with pre_layout=1, as the kit's schematics do.
