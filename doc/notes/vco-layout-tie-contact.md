# vco: a well-tie contact drawn 0.165 um wide

With the band floor at 34 fingers the kit's DRC deck failed one shape, CntB.a1
(least contact-bar length 0.34 um), at (255.7, 332.6) um in the first band-leg row
(`signoff run -j 2 signoff/robgear_vco.toml` from `make vco-compare`). LVS, the
extraction and the ring bench passed.

Cause: the shape is a contact of the row's well tie, 0.165 um by 0.16 um. tie()
spreads the contacts evenly along the row, so their centres fall off the 5 nm grid,
and box() snaps each edge on its own. Where the two edges round in opposite
directions the contact comes out 5 nm wide of square, and the deck reads a
contact that is not square as a bar. The floor's pieces went from 10 to 9 fingers,
which shortened that row to 292.4 um and put one centre on such a point. Any floor
from 33 to 36 fingers draws the same row.

Fix: tie() snaps each contact's centre to the grid before drawing it, so every
contact is 0.16 um square. A scan of the GDS's contacts finds none that is
neither 0.16 um square nor 0.34 um long or more, the next run of robgear_vco was
clean, and the extracted netlist is the same file as before the fix.
