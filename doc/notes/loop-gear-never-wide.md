# Loop: the indicator did not reach the wide gear

In a trial gear run at tt (6 ns phase error, VCTRL 80 mV low, narrow gear), VA rose
to 0.856 V and fell back without crossing the Schmitt trigger's 0.89 V, so GEAR
never went wide. The ring's Kvco came out at 267 MHz/V instead of the planned
150 MHz/V, so the narrow loop had 1.78 times its planned gain and removed the
error before the indicator had integrated enough of it. The pump unit current went
from 1.33 to 0.75 uA (see the pump note on the rescale), which restores the planned
narrow-gear gain at tt and also keeps the fast corner, where Kvco is 450 MHz/V,
inside the gain range the plan allows. The gear run now starts as the search
releases the loop: VCTRL at VHOLD with an 8 ns phase error.
