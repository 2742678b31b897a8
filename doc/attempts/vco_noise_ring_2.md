# vco_noise_ring, attempt 2: a stronger narrow loop

Both pumps scaled by one factor on the parameters of attempt 1, in the model:
the ring line at slow reads 8.77 ps at 1.000, 8.42 ps at 1.060 and 8.16 ps at
1.109. The pump's own row allows 1.06 at most (fast at 125 C reads 7.55 uA against
8 uA), and at 1.109 bandwidth_narrow (0.711 MHz) and bandwidth_wide (2.83 MHz)
miss at tt; still the line stays over 8 ps. The loop alone cannot take the ring's
flicker under the row (bandwidth_narrow_window, attempt 2, has the table).

Run: the model's noise budget at the three window points on model/params/slow.json
of make model-params of 2026-12-22 with the pump tables scaled. Not kept.
