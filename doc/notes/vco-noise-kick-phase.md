# vco_noise: the kick phase is read from the kicked ring

With each kick's phase taken from the reference ring's rising P1 edge, the two kick
sizes disagreed on the ISF's steep edges: by 11 % of the peak point by point, 2.8 % in
rms and 8 % in the dc part (tt, 1.5 and 3 fC). By then the kicked ring had gathered up
to 0.032 cycle of phase, so its kicks landed that much later in its own cycle than the
reference said, and more so for the larger kicks.

The phase is now read from the kicked ring's own last rising P1 edge before the kick.
The same run then gives 3.7 %, 0.1 % and 1.7 %.
