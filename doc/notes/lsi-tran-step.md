# lsi: transient step tied to the print step

`tran 20p 4u` ran for more than ten minutes at tt before it was stopped. ngspice caps
the internal step at the print step when no maximum step is given, so the five
indicator instances were solved at 200 000 points. The bench now uses `tran 0.5n 4u`
and relies on the pulse breakpoints for the edges. The full bench takes about four
minutes a corner.
