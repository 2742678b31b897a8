# vco: degenerated legs with uneven weights

The second recorded attempt at the ring put rppd source degeneration on every
band and fine leg and on the fine mirror, used a sum diode of three 930 um/1 um
devices in series, and added steering devices that sent an unused leg's current
to VSS. It met the bias-path noise row at every corner (2.30 to 2.58 ps, ring
6.55 ps at slow, from `signoff sim signoff/robgear.toml vco_noise --corner
tt,slow,fast` on a scratch copy). Its osc figures at slow, with the window still
fixed at 0.40 to 0.75 V, missed three rows: f_high 1.249 GHz at -40 C and 1.14 V,
overlap 4.6 % and reach 0.95 steps at 125 C and 1.26 V.

The legs had 14, 27, 55, 108 and 240 fingers, so the steps from band 0 to 1
and from band 15 to 16 were too large for their spans while the bands in
between overlapped by 45 to 80 %. The steering devices kept every leg drawing
current, so the block drew 5.2 to 6.3 mW at slow.

The next candidates keep the degeneration but give every leg its finger count
by design and its resistor the same width ratio, and leave out the steering
devices.
