# vco: the first drawing's DRC

The first GDS from layout/vco.py had about 110,000 DRC markers in the kit's deck, all
but 87 of them off-grid: devices and vias were placed at sums of finger pitches and
resistor widths such as 1.909 um that leave the 5 nm grid, and a PCell placed off the
grid carries every shape off it. The rest: a lone via's Metal1 and Metal2 pads of
0.29 um square are under the least area (M1.d, M2.d); the poly bar of a 0.13 um gate
did not enclose its 0.16 um gate contact (Cnt.d); and the TopMetal1 strap that joins
the capacitors' top plates stopped 0.29 um short of the plates' own TopMetal1, which
the cell draws 0.35 um inside the MIM at 70 um (TM1.b).

Fix: every placement and via on the 5 nm grid, resistor widths on a 10 nm grid (the
schematic's 1.909 um is drawn 1.91 um, inside LVS's 1 %), pads of 0.4 um square where
a via stands alone, the gate bar 0.15 um either side of each contact, and the strap
laid 1 um over both rows of plates. The next run was clean.
