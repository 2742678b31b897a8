# pfd: where the least-pulse band comes from

In lock the PFD sends UP and DN together for its least pulse, and a small phase
error only lengthens one of them. If the least pulse ends before a pump switch has
turned on, a small error moves no charge and the loop has a dead zone. The lower
bound of the least pulse is therefore set by cp_main's steering switches.

We measured them in a scratch deck (schematic, not in CI). The PFD's own aligner
(pfd_align behind a flip-flop output stage) drove one cp_main with UP pulses and a
second with DN pulses, each VCTRL held at 0.6 V through a meter, with 20 fF more on
each switch gate line for cp_wide, lsi and wire. Pulses of 20 to 300 ps at the
flip-flop output, 10 to 50 ps apart in width, came 20 ns apart, and the charge of
each was divided by the pump current to give an effective width. The pulse width
below is the area of the pulse at the switch gate over VDD.

| corner | DN passes charge from | DN full gain from | UP full gain from | least pulse (pfd bench) |
|---|---|---|---|---|
| tt | about 90 ps | about 95 ps | 60 to 95 ps | 187 ps |
| slow | about 100 ps | about 130 ps | about 75 ps | 259 ps |
| fast | under 75 ps (the shortest tried) | under 75 ps | under 75 ps | 136 ps |
| ss, -40 C, 1.14 V | about 110 ps | 110 to 140 ps | 65 to 105 ps | 251 ps |

"Full gain" means that each extra picosecond of pulse adds at least the pump
current's worth of charge. DN is the slower side at every corner. The row
pfd_min_pulse keeps 120 ps at every corner, which covers tt and fast, and
pfd_min_pulse_slow asks for 150 ps at the slow corner. The last line is the
crossing at the cold end, which CI does not run. The PFD slows down with the
switches there and keeps more than 100 ps in hand.

Above the onset both switches deliver more than the pump current per picosecond
for a while (1.1 to 1.2 times at the least pulse at tt), because the current
overshoots by 25 to 60 % when a switch opens. The charge gain around lock is
therefore somewhat above Icp, on top of the PFD's own small-offset gain of 1.07 to
1.17 (pfd_gain at +-20 ps).

The upper bound comes from the indicator. In lock its OR duty is the least pulse
plus the static phase error over the 20 ns reference period. With 300 ps and the
200 ps that the static phase error row allows, that is 2.5 %, under the 3 % lower
limit of lsi_threshold. The ripple from the pumps' allowed 5 % mismatch over 300 ps
is 0.05 x 6 uA x 300 ps, about 0.09 fC a cycle, which is far from binding.
