# Reference spur blind to a leak on VCTRL

The pump bench read the reference spur from the pumps and the filter alone, driven
by fixed 200 ps UP and DN pulses from sources with DN retimed by hand, from VCTRL at
0.6 V. pump_figures.py then took the line through the ripple's ends out before it
read the harmonics. Nothing in that run put back the charge that a leak takes, so a
leak only made VCTRL fall a little further each cycle, and the line took exactly
that fall out. With 1 uA drawn from VCTRL the bench read -80.59 dBc at tt against
-80.84 dBc without it (third design review, T4). The run also sat 0.1 V above the
lock point, and neither the ring's fine-path gate nor vwin nor the filter's hold
switches were on VCTRL.

## The fix

The deck now runs robgear_core with the ring and its buffer on VCTRL. The band is
the one that the logic's search keeps with VCTRL at the core's own VHOLD, and the
lock point lies on the line through the two Kvco runs that bracket it. REF and FB
reach the transistor PFD through receivers, so the pulses are the PFD's own.

While a 1 kOhm link holds VCTRL at the lock point, we read each PFD event's net
charge from the link current over whole ring periods, and a secant on two events
retimes FB until that charge is zero. The link then opens halfway between pulses,
where a balanced ripple crosses its mean, and two whole cycles run free. Their
harmonics of 50 MHz are taken with nothing removed, with the waveform taken as
straight lines between the simulator's points.

The bench prints the FB offset that balanced the pumps (`fb_offset_ps`, the
fixture's static phase error) and how far VCTRL and C1 move from one cycle to the
next (`ripple_drift_uv`, `c1_drift_uv`). It fails when FB would have to move more
than 7 ns against REF (about 2 uA of leak), when GEAR goes wide, or when the drift's
own first harmonic (drift / pi) is over half the ripple's and over 30 uV. That floor
is the numerical spread of the event charge at 30 ps steps: five events at one
fixed offset at tt gave -9, -10, +64, +6 and +64 aC. The intact figures sit at
that floor.

## Figures

Old bench: the CI run of ce12c2c, and the review's broken copy. New bench: `signoff
sim signoff/robgear.toml pump --corner tt,slow,fast --samples 0`, each corner at its
own temperature, on broken copies of the tree with a current sink from VCTRL in
`lf`. Every run is the schematic with the extracted ring.

| case | tt | slow | fast |
|---|---|---|---|
| old bench, intact | -80.84 dBc | -86.1 dBc | -75.11 dBc |
| old bench, 1 uA leak | -80.59 dBc | | |
| new bench, intact | -81.62 dBc | -96.38 dBc | -82.02 dBc |
| new bench, 1 uA leak | -37.16 dBc | -41.29 dBc | -35.27 dBc |
| new bench, 1.5 uA leak | -34.00 dBc | | -32.09 dBc |

By hand, a leak I takes I x T back at each pulse and draws it out between them.
The first harmonic of that current is 2 I, and at 50 MHz it sees C2 with every load
on VCTRL (1.47 pF at tt) in parallel with R and C1, 2.16 kOhm. For 1 uA that is
4.32 mV on VCTRL, and with the 327 MHz/V that the ring gives at tt the spur is
20 log(327e6 x 4.32e-3 / 1e8) = -37.0 dBc. The bench reads 4.24 mV and -37.16 dBc.
The -33 dBc that the review expected holds for the filter's bare 0.95 pF: the
ring's input and the other loads take 3.8 dB off. So a 1 uA leak alone still meets
the specification's -35 dBc, by 0.27 dB at fast, and 1.5 uA fails it at tt and
fast.

A run now takes about 93 CPU seconds at tt: the sweeps 12, the gear kick 6, the
ring runs 40 and the spur run 35. The ring runs are 6 ns long instead of 9.
