# vco: fine-path settling

With a fine diode of six leg units the legs took 6.5 times its current, and NF
(about 3 pF of leg gates) settled with a time constant of 2 to 3 ns, so the
period kept drifting for five cycles after a VCTRL step. That pole near 60 MHz
also costs phase in the wide gear. The diode is now twelve units, which halves
the time constant and the legs take 1 to 3.2 times its current.
