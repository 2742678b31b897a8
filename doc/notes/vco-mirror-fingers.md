# vco: mirror ratio set by finger width

The first ring swept from the sum diode ran at a frequency that grew only with the
square root of the sum current. The sum diode was a 3 um device and each starving
device a single 24 um finger, and in this PDK the threshold shifts with finger width
(narrow-width effect): at 0.3 V gate drive the 24 um finger carried 2.9 times its
share per micron, at 0.7 V only 1.3 times, so the mirror ratio fell as the current
rose. Every mirror in vco is now built from fingers of one width (`ng` set so that
W/ng matches the diode), which made the ratio exact and the tuning close to linear
in the leg current.
