# vco_noise_bias, attempt 4: every leg and mirror degenerated

Every band and fine leg and the fine mirror got rppd source degeneration, with a
two-device sum diode and 244 um stage tails.

The vco_noise bench read 3.65 ps at tt, 3.16 ps at slow and 3.66 ps at fast against
the row's 3 ps. With 244 um tails the frequency follows NSUM at 4.2 MHz/mV at slow
against 3.3 MHz/mV with 184 um tails, so the same NSUM noise gives 25 % more
jitter, and the heavier upper legs carry more of the current at the 1.0 GHz bands.

Run: `signoff sim signoff/robgear.toml vco_noise --corner tt,slow,fast` on a scratch
copy holding that ring (schematic, nominal loop). See doc/notes/vco-bias-noise-second-pass.md.
