# vco: leg filter at 1 kHz shifted by gate leakage

The first leg filter was 3.8 MOhm of rppd with 40 pF of PMOS gate capacitance
(corner 1 kHz). In the DC operating point at tt, -40 C the leg gate PF sat 28 mV
above the reference PR, which cut the leg current by about 15 %. The cause is
thin-oxide gate current: a 1000 um2 PMOS at 0.6 V of gate drive draws 0.33 nA at
ss, -40 C, 5.4 nA at tt and 60 nA at ff, 125 C, and this current flows through
the filter resistor. With a MOS capacitor the offset is the corner's time
constant times the leakage per farad, so no split between R and C helps. Even
with a capacitor that does not leak, the leg gates alone (about 600 um2, 36 nA
at ff, 125 C) would shift PF by about 0.1 V at 1 kHz with 59 pF.

The filter is now 400 kOhm with 59 pF of cap_cmim, which does not leak, so the
corner is 6.8 kHz, and PF sits 2.1 mV above PR at ff, 125 C, 1.26 V with band 31
on (0.6 mV at tt, 0.2 mV at ss, -40 C), about 1 % of leg current at the worst.
A first version with 200 kOhm and 29 pF (27 kHz) let the resistor's own thermal
noise reach 3.4 ps in the vco_noise bench at slow; doubling R and C brought it to
1.35 ps.
