# lsi: leak current 13 % low against the 20:1 ratio

The first cut drew the 20-unit NMOS diode as two 5 um fingers and the leak as one
0.5 um finger. At tt the leak carried 0.435 uA instead of 0.5 uA, because the narrow
leak device has a different threshold from the wide diode fingers. The diode and the
PMOS feed mirror are now drawn as twenty 0.5 um fingers (ng=20), matching the leak,
which brought it to 0.53 uA at VA = 0.6 V.
