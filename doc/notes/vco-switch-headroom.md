# vco: band switches at slow and cold

NMOS band switches (gate on the band bit, source at NSUM) lost their drive at ss,
-40 C, 1.14 V: with the source at 0.47 V the body effect left about 0.12 V of
overdrive, the switch dropped 0.59 V, the legs went into triode (VSD 0.08 V) and
band 31 stayed at 0.99 GHz from 0.40 to 0.75 V of VCTRL. The switches are now
PMOS on the inverted code, on the drain side, with 8 um for each leg unit. At
ss, -40 C, 1.14 V, band 31 and 0.75 V they drop 0.21 V and the legs see 0.41 V
against a VDSAT of 0.21 V.
