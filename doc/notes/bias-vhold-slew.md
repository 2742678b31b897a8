# VHOLD follower too slow at the slow corner

The hold bench at the slow corner took 0.248 us to bring VCTRL from the window top
to within 5 mV of VHOLD, against the 0.2 us that the lock-time budget gives the
hold. The follower slews the 30 pF of C1 and C2 with its tail current, which was
110 uA. The tail is now 180 uA with the NMOS mirror widened to match, and the hold
settles in 0.192 us at slow and 0.135 us at fast, for about 85 uW more.
With the faster follower the bias bench lost its release peak on the unloaded
output, and its measure of the peak's time found nothing, which voided the run. The
undershoot is now looked for from 0.1 us after the release on.

At the crossing ss, -40 C, 1.14 V the constant-gm bias gives its least current
(7.2 uA where tt gives 10 uA), and the hold settled in 0.242 us. The tail, the input
pair and the NMOS mirror are now 1.6 times wider (about 290 uA of tail at tt, 130 uW
more), and the hold settles in 0.178 us at that crossing and 0.098 us at ss, 125 C,
1.14 V with best-case passives. The settling time fell by less than the current
rose, so only part of it is slewing. The hold rows now run at -40 and 125 C at
every corner, so the crossing is judged in CI.
