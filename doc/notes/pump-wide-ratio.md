# cp_wide ratio drifted over corners

The first cut's wide pump ran its own bias branch from the IB_CP gate, and its
uncascoded legs sat at other drain voltages than the diodes, so the wide to main
ratio went from 13.6 (slow) to 17.0 (fast) ("Review of the first loop", D5). cp_wide
now contains a copy of cp_main's master (the same devices, fed from the IB_CP gate
only) and mirrors 15 units of it through cascodes biased as cp_main's, so both
pumps' legs see the same drain voltages. GEAR switches the legs at their sources
with enable switches, and the masters carry an always-on copy of one switch unit,
so the switch drop is in the ratio too. The pump bench gives 14.98 to 15.04 for UP
and DN over tt, slow and fast at both temperature ends
(`signoff sim signoff/robgear.toml pump -j 2`, schematic).

The cascodes cost compliance above the window. The highest VCTRL at which the
wide UP current keeps 90 % of its 0.6 V value is 0.87 V at slow and 125 C and
1.07 V at fast and -40 C. At 1.1 V the wide UP current is 21 % (slow, 125 C) to
83 % (fast, -40 C) of its 0.6 V value.
