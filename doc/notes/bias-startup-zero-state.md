# bias: start-up judged from the zero-current state

With the start-up device XMS1 taken out, the bias bench still read a start-up time
of 0.42 us at tt, and the currents really did settle at 9.95 uA. From any supply
ramp the beta-multiplier core gets going by itself, because with K = 4 its loop
gain is above 1 in weak inversion and the ramp's displacement currents give it a
first push. In scratch runs at tt without XMS1 it reached 95 % of its current 0.45 us
after a 100 ns ramp and 0.22 us after a 1 us ramp, and it followed a 10 us ramp all
the way. A ramp therefore says nothing about the start-up device.

The bench now runs a second copy with the supply already up and the core held at
VPB = VDD, VNB = 0 V by `.ic`, which is the state that the start-up device exists to
leave. Scratch runs of that state gave these times to 90 % of the nominal current
(schematic):

| corner | with XMS1 | without XMS1 |
|---|---|---|
| tt | 0.21 us | 9.8 us |
| slow | 0.22 us | 1.2 us |
| fast | 0.19 us | not within 20 us |

Without XMS1 the core leaves the zero-current state only through leakage, which is
why the slow corner (125 C) is the quickest of the three.

`startup_us` is now the later of the two starts: the last time that any output is
more than 5 % from its settled value, counted from the end of the ramp for the
first copy and from 0 for the second. A settled value under 5 uA (half the nominal
10 uA) prints 99 us, so a bias that never starts fails the row. The least settled
current is printed as `start_min_ua`.
