# bandwidth_narrow_window, attempt 3: more fine-path gain

The fine path's input NMOS twice as wide (160 um / 0.5 um), on top of attempt 1.
On the schematic ring (band 23 at slow, 19 at tt, one transient a VCTRL point),
Kvco at the slow window bottom rose from 263 to 280 MHz/V (+6 %), but at tt from
370 to 406 MHz/V (+10 %), and mid-window at tt from 395 to 410 MHz/V; the ring's
frequency at a given VCTRL rose by 1.2 % at slow. More fine gain raises tt more
than slow, because at slow the ring's own gain d f / d I is lower (the unstarved
pull-ups set more of the period at 125 C and 1.14 V).

What bounds the row: the least slow crossover over the most at tt is 0.433 / 0.657
= 0.66 in attempt 1, and the row together with bandwidth_narrow's 0.7 MHz ceiling
at tt needs 0.48 / 0.7 = 0.686. A common factor on pump or Kvco moves both
corners alike (attempt 2), so what is missing is slow's Kvco against tt's, the
spread that osc_gain_ratio and model_gain_ratio measure and that their own three
attempts did not close. Best figure: 0.433 MHz at slow, attempt 1.

Run: scratch decks of the schematic ring (bias, vco, vco_buf) at slow and tt,
2026-12-22. Not kept.
