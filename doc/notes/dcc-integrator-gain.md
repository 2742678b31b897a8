# dcc: integrator gain and residual duty error

With the 40 % and 60 % inputs the corrected duty came out 49.9 % and 50.5 % at tt and 1 GHz, and 49.6 % and 50.7 % at 0.5 GHz.
The integrator's input offset moved by about 5 mV as VD travelled from 0.25 to 0.54 V, which is a DC gain near 30.
An output sweep showed about 3 MOhm at VD, and doubling the length of either the pair or the mirror changed it by less than 25 %, so the long pocket-implanted devices themselves set it and a longer channel does not help.
Instead of cascoding, which does not fit below VD of about 0.3 V, the steering pair was moved into weak inversion (16 um wide), which doubles the duty change per volt of VD and halves VD's travel.
Cint was raised from 0.66 to 1.26 pF to keep the loop bandwidth, and the tt result at 1 GHz became 50.0 % and 50.3 %.
