# Indicator too slow for the narrow loop at the fast corner

At the fast corner the loop bench's gear run (released at VHOLD with an 8 ns phase
error) never left the narrow gear. The ring's Kvco is 450 MHz/V there, so the
narrow loop has 1.6 times its planned gain and removed the error before VA climbed
the 0.94 V to the upper trip point on 1 pF. C_A is now 0.5 pF, which halves the
attack to 0.13 us and the decay to 0.73 us while the threshold stays the 20 to 1
mirror ratio (5.5 to 5.7 % over the corners). The gear run now goes wide and back
at tt, slow and fast.
