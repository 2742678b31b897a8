# cp_main current off by 3 % from the mirror's drain voltage

The first cut gave 13.8 uA at M = 10 from an ideal 10 uA, not 13.3 uA. The leg
sinks ran at about 0.1 V drain-source voltage, which is close to saturation for a
weak-inversion device at 1u/2u, so their current followed small drain-voltage
differences between the reference diode (REFSRC) and the legs (SINK). We
lengthened the VBNC diode to 10 um, which puts both drains near 0.17 V at tt, and
sized the reference cascode so that REFSRC and SINK stay within a few millivolts.
The current is now 13.3 uA within 0.6 % at all three corners from an ideal source.
