# osc bench: releasing the NSUM tie

The NSUM tie holds NSUM at its DC value for the first half cycle after the
kick. With the tie stepped out by the end of the first cycle and the count
from 1.2 to 2.7 guessed cycles, the bench read 0.12 % high at slow (band 22,
0.46 V) against a run of 200 cycles without the tie, and up to 0.25 % high on
the second-pass ring, whose larger sum diode settles more slowly. The steady
average of NSUM equals its DC value to within 0.02 mV, so the tie itself is
sound, but a quick release starts a settling of its own that only halves
about once a cycle. Counting later (2.0 to 3.3 cycles) still left 0.17 % at
slow, band 3.

The tie is now ramped out from 0.5 to 1.5 guessed cycles and the count runs
from 1.7 to 3.2. At the same time step as an untied run of 60 cycles, the
bench's frequency on the final ring then agrees to -0.012 %, +0.011 % and
+0.059 % at tt (bands 0, 19 and 31, at 0.40, 0.47 and 0.775 V) and to -0.002 %
and +0.033 % at slow (bands 3 and 22, at 0.55 and 0.46 V). Runs at time steps
13 % apart differ by about 0.03 % by themselves, so such a comparison has to
hold the step.
