# cp_wide leakage while parked

With GEAR low the wide pump's legs are cut at their sources, PX is held at VSS and
NX at VDD, so both output switches see a reverse gate voltage. That left one leak:
the p+ drain of the PMOS output switch on VCTRL leaks from its n-well in
proportion to its width. An operating point of one 6 um switch at tt and 125 C
gave 0.38 nA (about 65 pA/um), the same for any gate voltage or as/ad value. A 20 um switch put 1.3 to 2.0 nA into VCTRL at 125 C against the
1 nA budget. The switch is now 6 um, and the pump bench reads at most 0.42 nA
(slow, 125 C) and 0.59 nA (fast, 125 C) over 0.40-0.75 V
(`signoff sim signoff/robgear.toml pump -j 2`, schematic). The loop filter's own
PMOS switches on VCTRL leak the same way and are not in this figure.
