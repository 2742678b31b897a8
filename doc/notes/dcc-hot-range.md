# dcc: 60 % input out of range at 125 C and 0.5 GHz

At 125 C and 1.14 V with the fast devices or the low resistors, the corrector left the
60 % input at 52.4 % (ff, bcs) and 52.1 % (ss, bcs) at 0.5 GHz, with the pair degenerated
by 30 kOhm (crossing runs, schematic). At ff the bias current is 1.5 times its tt value,
so the ramps are quicker and each volt of VD trims less duty. An open-loop sweep at ff,
125 C and 0.5 GHz showed that the 60 % input needs VD at 0.22 V and the 40 % input
0.55 V, on either side of 0.38 V at zero trim. At those ends the integrator's outputs
draw up to 450 nA with no input, which the loop could only cancel with an input error
of 2 to 3 % of duty.

Slowing the ramps does not help, because with two thirds of the ramp current the output
stopped toggling at ss, -40 C and 1 GHz. Instead the steering pair went from 16 um to
48 um, so it sits in weak inversion and the travel drops to 0.25 to 0.52 V, and the
integrator's pair lost its degeneration, which gives 2.3 times the transconductance for
about the same output conductance. The same crossings now give 49.8 % and 51.1 % (ff,
bcs) and 50.3 % and 51.2 % (ss, bcs).
