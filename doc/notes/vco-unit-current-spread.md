# vco: a constant-gm unit current cannot cover the range

With the band unit current mirrored from IB_VCO alone, the ring at a fixed band
code and VCTRL ran 1.47 times faster at ff, 125 C, 1.26 V than at ss, -40 C,
1.14 V (band 31 at 0.75 V: 1.22 against 0.83 GHz). IB_VCO itself moves from
7.25 uA to 15.1 uA between those two ends, and the ring's frequency grows as
roughly the 0.55th to 0.7th power of its current. Thirty-two binary bands with
a floor of five or six units give about 3.2:1 at one corner, while covering 0.5
to 1.25 GHz at every corner and end needs 2.5 times the corner spread, so the
spread had to come down to about 1.25.

We now add a Vth/R current (XMG1 in weak inversion, its Vgs across XRG) to a
smaller constant-gm part (49 uA at tt), in a mix that leaves the temperature drift
within a few %. At a fixed code the schematic now spans 1.232 to 1.548 GHz at
band 31 and 0.375 to 0.466 GHz at band 0 over the three corners and their ends
(`signoff sim signoff/robgear.toml osc --corner tt,slow,fast`). The price is
that Kvco/f_out no longer scales exactly as the pump's constant-gm current
does: it reads 0.35/V at tt, 0.26/V at slow and 0.37/V at fast at the 1.0 GHz
lock point.
