# Search decision against the transistor-level search at the resolution's edge

With the measured parameters at slow the RTL kept band 3 for N = 10 where the loop
bench's transistor-level search keeps band 2. Band 3 runs 0.087 % above 500 MHz at
VHOLD there. The RTL counts 16 reference cycles against the 16th FB edge, and that
edge carries the divider delay, so the RTL calls a band fast only about
delay / (16 T) above the target (0.16 % at tt, 0.23 % at slow), while the bench's
search compares the measured frequency with the target directly. Both are inside
the search's resolution of about 0.3 %, and the loop then tunes down by under 0.1 %
from VHOLD, well inside the window. The logic bench's cases accept the next band up
when it lies less than 0.3 % above the target at VHOLD, and print a line when they
do. A band further off still fails the case, and the planted search fault still
fails two cases (the N = 20 cold start at slow and the reach case at fast).
