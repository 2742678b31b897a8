# vco: the fine path leaves saturation at the slow window top

With the loop rows judged wherever the loop can sit, the narrow loop at N = 20 reads
0.297 MHz at the slow corner's window top (0.744 V) against 0.411 MHz at its lock
point, and the jitter budget there gives 12.77 ps. The kept band's Kvco falls from
220 to 153 MHz/V between the two points (model on the committed slow parameters).

A DC sweep of VCTRL on the schematic ring at slow (ss, 1.14 V, 125 C, wcs passives,
band 23) shows the cause. NF, the drain of the fine path's input NMOS XFM1, falls
from 0.58 V at 0.5 V to 0.45 V at 0.75 V, because the diode XFM2 and its degeneration
take more of the supply as the current rises. At 0.7 V XFM1's VDS (0.20 V) drops
under its VDSAT (0.22 V), and the sum current's slope falls from 0.74 mA/V at
0.6 V to 0.56 mA/V at 0.75 V and 0.40 mA/V at 0.8 V. The ring's own df/dI falls
by a further 15 % over the same span, since the unstarved pull-ups set a growing
share of the period at 1.14 V and 125 C.

Saturation needs NF above VCTRL less XFM1's threshold, whatever XFM1's width, so
the fix has to raise NF at the window top: a wider fine diode with its fine legs in
the same ratio, or less of the supply in its degeneration. The model gives the
size of the step needed. With the slow Kvco held at 220 MHz/V over the window the
slow crossover is 0.41 to 0.47 MHz. Raising the main pump by 20 % everywhere then
gives 0.48 MHz at slow but 0.655 MHz at tt, close to the 0.7 MHz top of the narrow
bandwidth row, and the wide pump follows it by its ratio, which takes the wide
gear's phase margin at fast towards 50 deg. The fine path is therefore to hold its
gain to the window top before the pump is touched. The change waits for a redraw of
the ring, and the rows jitter, bandwidth_narrow_window and vco_noise_ring stay in
the pending list until then.
