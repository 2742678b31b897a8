# vco_noise_ring, attempt 1: the narrow loop held to the slow window top

The change of bandwidth_narrow_window's first attempt (the fine mirror at half the
current a finger, the fine path's input NMOS at 0.5 um, both pumps 13/12 as
strong). The ring itself is unchanged.

The model bench on the extracted ring read 8.77 ps at slow at the window top
(0.744 V), against 12.03 ps before, with the narrow loop there at 0.433 MHz
against 0.297. tt reads 5.90 ps and fast 4.82 ps at their worst points. The row
asks 8 ps. Of the 8.77 ps the ring's flicker is 7.73 ps and its white noise 4.15
ps, and the three stages' pull-ups give 4.7 to 4.8 ps each, the largest devices
by far (vco_noise_devices.txt of the run).

Run: `make model-params` of 2026-12-22 on the ring drawn from this schematic. Kept:
it is the committed design.
