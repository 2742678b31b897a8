# osc_gain_ratio, attempt 4: degenerated legs and mirrors, heavier upper bands

Every band and fine leg and the fine mirror got rppd source degeneration, with a
two-device sum diode and 244 um stage tails, and the two upper band bits were given
more than binary weight so that the top band keeps its reach.

The osc bench on the schematic read a gain ratio of 0.72 to 1.26 over the slow
corner's temperature and supply ends, against the row's 0.8 to 1.2.

Run: `signoff sim signoff/robgear.toml osc --corner slow` on a scratch copy holding
that ring. The figure is the one recorded with the attempt in commit bac8e12; the
run's log was not kept.
