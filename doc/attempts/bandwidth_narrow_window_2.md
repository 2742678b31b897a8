# bandwidth_narrow_window, attempt 2: a stronger pump

Both pumps' currents scaled by one factor on the parameters of attempt 1, in the
model (the pump tables of model/params/ multiplied, the ring and filter as
measured):

| pump factor | slow, least of the window (MHz) | tt narrow, band centre (MHz) | tt wide (MHz) | fast, least (MHz) |
|---|---|---|---|---|
| 1.000 | 0.433 | 0.647 | 2.57 | 0.675 |
| 1.060 | 0.457 | 0.682 | 2.71 | 0.712 |
| 1.109 | 0.476 | 0.711 | 2.83 | 0.742 |

Even 1.109 leaves the slow corner under 0.48 MHz, and there bandwidth_narrow (0.5
to 0.7 MHz at tt) and bandwidth_wide (2.0 to 2.8 MHz at tt) already miss. The
pump's own row bounds it first: the strongest end, fast at 125 C, reads 7.55 uA
against pump_current's 8 uA, so the whole pump can grow by 6 % at most (0.457
MHz at slow).

A pump that grows with temperature more than it does now was tried on the
schematic pump alone: with 18 fingers of IB_CP and 130 kOhm the slow corner at
125 C reads 6.92 uA, but fast at 125 C 9.06 uA, over the row. The constant-gm
current rises with temperature at every corner, so it cannot favour slow (ss, wcs,
1.14 V) over fast at the same 125 C.

Runs: the model's figures on model/params/ of make model-params of 2026-12-22 with
the pump tables scaled; a DC operating point of bias and cp_main at each corner's
process and supply at -40, 27 and 125 C (scratch decks). Not kept.
