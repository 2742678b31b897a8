# vwin: HI release close to its floor at ff, 125 C, 1.14 V

At the crossing of ff devices with 125 C and 1.14 V the vwin bench released HI at
0.730 V, 5 mV above the 0.725 V floor of vwin_trip_high. We want a tenth of the
row's span (12.5 mV) in hand at every corner and crossing, so 0.7375 V at least.
VWHI was 0.646 of VDD, 0.7365 V at 1.14 V, and the HI comparator took 6.5 mV off it
there. Its hysteresis is widest in the heat with the most bias current (4.3 mV,
against 2.4 mV at ss, -40 C), and HOUT2 sits 60 to 150 mV under VDD before the
decision, so the hysteresis switch XMHS already conducts and HI asserts 2.2 mV
early.

The comparator alone cannot give the margin. With the hysteresis device taken out,
HI still released at 0.7358 V there, short of 0.7375 V. With XMHS driven from a
full-swing complement of HI, HI asserted within 0.3 mV of VWHI in every case, but the
whole hysteresis then acts at ff, 125 C (6.3 mV) and the release stayed at 0.730 V.
A longer or stacked XMHS moved the assert by 0.6 mV at most, because the switch is
partly on rather than leaking. None of these was kept.

The fix is the tap. XRD1 is 199.5 um instead of 204 um and XRD2 160.5 um instead of
156 um, so VWHI is 0.654 of VDD (0.745 V at 1.14 V, 0.784 V at 1.2 V and 0.824 V at
1.26 V) while VHOLD and VWLO keep their taps. The lengths give the least
raise that clears 0.7375 V, with 1.4 mV to spare.

HI release and assert in V, vwin bench on the schematic (`signoff sim
signoff/robgear.toml vwin --corner tt,slow,fast`, the crossings as in "Range
crossings"):

| case | before | after |
|---|---|---|
| tt | 0.7714, 0.7750 | 0.7808, 0.7843 |
| slow | 0.7325, 0.7358 | 0.7414, 0.7447 |
| fast | 0.8093, 0.8139 | 0.8191, 0.8237 |
| ss, -40 C, 1.14 V, wcs | 0.7342, 0.7367 | 0.7431, 0.7456 |
| ff, 125 C, 1.14 V, bcs | 0.7300, 0.7342 | 0.7389, 0.7431 |
| ff, -40 C, 1.26 V, wcs | 0.8093, 0.8139 | 0.8191, 0.8238 |
| ss, 125 C, 1.14 V, bcs | 0.7322, 0.7357 | 0.7411, 0.7445 |

The lowest release is now 13.9 mV above the floor and the highest assert 26 mV under
the 0.85 V ceiling. The LO edges, VHOLD and vwin_hold_margin did not move, and the
bias, hold, pfd and lsi benches still meet their rows at tt, slow and fast.

The cost is at the top of the window. The loop may sit anywhere up to the HI assert
after calibration, and at slow that point rises from 0.7358 to 0.7447 V, where the
kept band's gain is still falling. The model's ring curve at slow is a straight line
from 0.7 to 0.8 V (band 23, 149 MHz/V), so its jitter budget reads 13.0 ps at both
points and cannot tell them apart. A quadratic through the extracted ring's band 23
at 0.6, 0.7 and 0.8 V (the model's committed slow parameters) gives a Kvco of 157
MHz/V at the old top and 152 MHz/V at the new one, a narrow loop of 0.304 and 0.296
MHz, and a budget of 12.5 and 12.8 ps. The raise therefore costs about 0.3 ps at the
slow window top, which already misses the 12 ps row.

The osc bench takes VWHI as the window top, so its reach and overlap rise a little.
On the extracted ring (`signoff sim signoff/robgear.toml osc --corner tt,slow,fast
--samples 0`) the least overlap is now 20.7, 18.7 and 23.0 % at tt, slow and fast,
against 19.2, 16.9 and 21.6 % in the last CI run, and the least reach 1.29, 1.27 and
1.28 steps against 1.27, 1.25 and 1.25. The lowest band, the top band's frequency
and the gain ratio moved by less than 0.01. At ss, 125 C, 1.14 V with best-case
passives the least overlap went from 9.7 to 11.5 % and the reach from 1.13 to 1.16
steps.
