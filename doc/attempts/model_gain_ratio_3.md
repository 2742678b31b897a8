# model_gain_ratio, attempt 3: a lighter fine floor

The fine floor (the fine leg that band 0 keeps on) from 7.5 to 5 units, to lower
the low bands' Kvco against the upper bands'. The osc bench on the schematic ring
(tt and slow, every end) gave the gain ratio at slow, 125 C, 1.14 V as 1.153
against 1.361 with the committed floor, but at slow, -40 C, 1.26 V 0.716 against
0.863, and the least band overlap fell from 26.1 % to -8.2 % (a gap between band 0
and band 1). The floor moves the whole span of the ratio and does not narrow it
(1.61 against 1.58), which is what osc_gain_ratio's attempts found too, and the
overlap rules out the cut.

What bounds the row: the N = 10 lock point lies in a band where the floor and the
fine floor set a larger share of the current, and the ring's own d ln f / d ln I
is lowest at 0.5 GHz in the cold and near the top of the range in the heat. The
corners move these in opposite directions, so a single change of the band plan
shifts the span without narrowing it. Best figure: 1.544 at slow, attempt 1.

Run: `signoff sim signoff/robgear.toml osc --corner tt,slow --samples 0
--schematic` on scratch copies of d83298f with and without the change,
2026-12-22. Not kept.
