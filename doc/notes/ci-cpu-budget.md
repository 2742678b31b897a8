# CI over its CPU budget after the ring's second pass

The first whole CI run with the second-pass ring took 194 CPU minutes against 180.
The loop bench alone was 97 (its settling runs were 180 reference cycles), and with
signoff running eight jobs beside the loop bench's own three ngspice processes a
job, the same loop runs cost about 6 % more CPU than when run alone. The settling
runs are now 150 cycles, which still leaves 0.38 us of settled loop before the last
50 cycles at the slowest-settling corner, and signoff runs on half the cores. The
next CI run took 170 CPU minutes. The shorter runs read the lock error earlier on
the loop's tail (52 ppm in place of 18 at tt, row 100 ppm).
