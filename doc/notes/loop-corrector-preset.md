# Loop: the corrector was still starting up in the locked runs

The locked runs start from the DC operating point, where the corrector's input does
not toggle. With the first corrector its integrator output VD then sat near 0.80 V
and needed about 350 ns to reach its working value of about 0.345 V, so the first
loop bench read its power while VD was still slewing. A run of the corrector alone
(bias, vco_buf, div2_tspc, dcc, clkbuf and the serializer load, fed at the ring's
rate and duty) costs about 0.5 CPU seconds a nanosecond, so settling it from the DC
point would cost almost 200 s. That run now starts with the averaging node at VDD/3,
its value at 50 % duty, so the integrator starts near balance (VD 0.372 V with the
first corrector) and settles within 150 ns. The locked runs preset the corrector's
capacitor nodes to the means that run ends with. With the present corrector those
means move 5.5 to 6 mV at tt and 7.5 to 9 mV at slow over the ten locked cycles
(loop bench, `make loop` and `make loop-corners`), and the two locked runs' power
agrees within 0.2 %.
