# pfd bench: outputs loaded by capacitors instead of the next stage

The pfd bench loaded UP, UPB, DN and DNB with ideal 25 fF capacitors. They now drive
kit devices with the gate sizes that each output sees in robgear: the steering
switches of cp_main and cp_wide (or cp_wide's dummy gates) and the lsi's NOR inputs,
plus 6 fF (UP, DN) and 4 fF (UPB, DNB) of wire as in the pump bench. The load is
lighter than 25 fF and no longer equal on the four outputs. At tt (schematic,
`signoff sim signoff/robgear.toml pfd --corner tt`) the output edge went from 70.7
to 58.5 ps, the least pulse from 188.6 ps to 187.2 ps (UP) and 187.7 ps (DN),
their difference from 0 to 0.5 ps, the skew from 5.7 to 5.8 ps and the PFD power
from 40.0 to 36.4 uW.
