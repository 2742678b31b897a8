# Ring at ss with best-case passives: bands spread apart

At the crossing of ss devices with res and cap at bcs the ring misses three of its
rows. At 125 C and 1.14 V band 0 overlaps band 1 by 9.6 % (row 10 %), band 1
reaches 0.99 steps above VHOLD (row 1.1) and the gain ratio is 1.32. At -40 C and
1.26 V band 0 already runs at 0.522 GHz at VWLO, so no band gives 0.5 GHz inside
the window. Lower resistors raise the constant-gm part of the unit current as 1/R^2
but the fine current only as 1/R, so the band steps grow against the fine span,
and a low-resistance corner also lifts the whole floor. Making B0 one finger
lighter won back about 7 points of band-0 overlap at slow but not enough here. The
crossing is not mended; it stays open in the pending list.
