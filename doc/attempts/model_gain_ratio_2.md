# model_gain_ratio, attempt 2: every band leg but the floor 1.25 times larger

Heavier upper band and fine legs (osc_f_high_margin, attempt 1) move the N = 20
lock point to a lower band code, where the floor's share of the current is larger.
The osc bench on the extracted ring read the gain ratio from 0.875 to 1.442 over
the corners and ends, against 0.899 to 1.507 on the committed ring: the slow end
came down by 4 % and the fast end by 3 %, so the spread stayed at 1.65. The model
bench was not run on it, because the osc bench's ratio at the corner is the same
quantity and already missed.

Run: `signoff sim signoff/robgear.toml osc` on a scratch copy of f56f69e with the
change, 2026-12-22. Not kept.
