# vco_noise_bias, attempt 5: the ring of commit e2c3dc9

Twice the source resistance on every leg, on the reference and on the fine mirror
(0.1 V at tt), a sum diode of three 732 um / 1 um devices, a 24-unit fine diode and
a 3.4 kHz leg filter.

The vco_noise bench read 3.14 ps at tt, 2.74 ps at slow and 3.12 ps at fast against
the row's 3 ps. At fast the sum diodes gave 2.0 ps, the legs 1.6 ps, the fine path
1.2 ps and the filter resistor 0.74 ps. The legs keep 0.31 V at ss, -40 C, 1.14 V
against a saturation voltage of 0.21 V, and f_low and f_high were within 1.5 and
1.2 % of their rows, so neither more degeneration nor longer devices fit.

Run: `signoff sim signoff/robgear.toml vco_noise --corner tt,slow,fast` at commit
e2c3dc9 (schematic, nominal loop). See doc/notes/vco-bias-noise-second-pass.md. On the
extracted ring under each corner's own narrow loop the row reads 3.07 ps at tt,
3.04 at slow and 2.91 at fast (CI run of ce12c2c).
