# osc bench: the first period after the kick

The osc deck restarts the ring from its DC point for every point of the table.
With the first-cut kick (200 uA for 100 ps into P1) the first rising edges came
from the kick itself and the first real period was up to 3 % long, so a curve
read with two or three periods had steps of 0.5 % between neighbouring VCTRL
points and the fitted Kvco at the 1.0 GHz lock point came out at 149 instead of
about 240 MHz/V at slow. The kick now pulls P1 low (2 mA for 150 ps), the count
starts at the second rising edge, and every point runs 4.0 cycles of its guessed
frequency.
