# Pump unit rescaled for the ring's Kvco

The ring oscillator measured 267 MHz/V at 1.0 GHz at tt, against the 150 MHz/V the
loop was planned with, so Icp x Kvco came out 1.78 times the plan. We cut the pump
unit from 1.33 to 0.75 uA (7.5 uA from cp_main and 112.5 uA from cp_wide at M = 10)
by changing the mirror ratios, so both pumps still follow IB_CP. The reference diode
is now 40 fingers of 1u/4u against 3 fingers per unit leg, because 40 fingers at
2 um length pulled IB_CP down to 0.23 V at the slow corner and left the reference
cascode with only 50 mV of drain-source voltage.
