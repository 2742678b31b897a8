# cp_wide leakage while parked

With GEAR low and only the output switches' gates parked at the rails, cp_wide
leaked 1.6 to 3.4 nA into VCTRL over 0.40-0.75 V at the slow corner, against a
1 nA budget. The legs were off too, so the inner nodes (SOURCE, SINK) settled at
the rail next to them and each output switch sat at zero gate-source voltage with
the full drain-source voltage across it. We now pull SOURCE to VSS and SINK to VDD
while GEAR is low, which reverses the switches' gate-source voltage. The pump bench
then reads 0.72 nA at slow and under 10 pA at tt and fast.
