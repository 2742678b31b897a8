# vco_noise_bias, attempt 1: the ring's first pass

The ring's first pass, with band and fine legs without degeneration and a 6.8 kHz
filter on the legs' bias gate.

The vco_noise bench (.noise at the cycle's bias points and the ring's ISF, nominal
narrow loop) read 4.51 ps of bias and fine-path jitter at slow against the row's
3 ps. The sum diode, the top band leg, the fine mirror and the filter resistor
carried it.

Run: `signoff sim signoff/robgear.toml vco_noise --corner slow` on the schematic
of commit fe1557d, whose doc/vco.md gives the figure.
