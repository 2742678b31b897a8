# osc_gain_ratio, attempt 1: the ring's first pass

The ring's first pass switched a fine leg with each band leg, so that Kvco follows
the output frequency, and took its unit current from a temperature-flat mix of the
constant-gm and a resistor current. Its legs had no degeneration and a 6.8 kHz leg
filter, and VHOLD followed the supply.

The osc bench on the schematic read a gain ratio of 1.249 at slow, 125 C, 1.14 V,
against the row's 0.8 to 1.2.

Run: `signoff sim signoff/robgear.toml osc --corner slow` on the ring of that pass.
The figure is the one recorded with the attempt in commit bac8e12; the run's log was
not kept.
