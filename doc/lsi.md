# lsi: lock-status indicator

The indicator integrates the PFD's activity on C_A (0.5 pF, cap_cmim) and lets a
Schmitt trigger decide the gear. A NOR of UP and DN, and its inverse, steer a 10 uA
PMOS source onto VA while either pulse is high, and a 0.5 uA NMOS leak discharges
C_A all the time. Both currents are mirrored from the 10 uA at IB_LSI through one
NMOS diode of twenty 0.5 uA units, so VA climbs when the OR duty exceeds 1/20
(1 ns at 50 MHz) and falls below it at every corner. In lock the PFD gives UP and
DN pulses of about 200 ps, a duty near 1 %, and VA decays at about 0.9 V/us.

When VA passes V_H (about 0.74 VDD) the Schmitt output ACQ goes high and the gear
goes wide. ACQ also enables a PMOS clamp that holds VA a little above V_H, so the
decay after acquisition starts from a known level. We gate the clamp with ACQ
because a free-running clamp leaks a few tenths of a microamp already 0.1 V below
its knee, which would hold VA under V_H for duties just above the threshold. The
clamp gate sits an IR drop (rppd, 0.13 V) below the PMOS mirror's diode, and the
clamp device is a replica of that diode, so the clamp level follows VDD minus a
fixed drop while V_H follows VDD. The gear returns narrow when VA falls below V_L
(about 0.28 VDD).

The charge source is never switched off. Its off branch dumps into VSS through a
narrow PMOS that parks the source node near 0.7 V, inside the Schmitt window, so
the charge shared on each switching edge stays well under the 2 fC of a lock pulse.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| UP, DN | in | PFD outputs |
| IB_LSI | in | 10 uA from bias, into the NMOS diode |
| CLR | in | 1 empties C_A (used during HOLD) |
| FRC, FRCV | in | FRC = 1 forces GEAR = FRCV |
| GEAR, GEARB | out | 1 = wide gear; drive about 30 fF each (cp_wide, lf) |
| VA | out | capacitor voltage, for observation |
| ACQ | out | Schmitt decision ahead of the force multiplexer |

ACQ is taken before the multiplexer, so the lock logic can judge lock while the
gear is forced. GEAR and GEARB come from a pass gate and an inverter that feed
cross-coupled keepers and two drivers, which makes the two outputs cross within a
few picoseconds.

## Testbench

`benches/lsi.sp` feeds every indicator instance from one bias block, whose five
10 uA legs are equal mirrors. UP and DN come from pulse sources behind transistor
inverters, and GEAR and GEARB carry gate loads of about 30 fF. The deck holds three
circuits, and each run simulates only the instances that it measures. The main run
carries the attack instance and the force instance. It stops at 2 us once GEAR of the
attack instance has fallen, or otherwise runs on to 4 us, so that a decay up to the
row's 3 us is still seen. The Schmitt instance has a 4 us run of its own, and the
threshold search reruns a single instance for 0.3 us at each of its eight steps.
Every run limits the step to 2 ns and leaves the edges to the pulse breakpoints.

| figure | how it is measured |
|---|---|
| threshold_pct | UP width bisected over 0.5 to 20 % duty in eight steps, each started at VA = 0.6 V with VA's slope taken between pulses 5 and 15, then interpolated to zero slope on the duty measured at UP |
| vh_v, vl_v | VA ramped through 1 kOhm from 0 to VDD and back over 4 us, read at the ACQ edges |
| attack_us | 8 ns UP pulses at 50 MHz from VA = 0 to GEAR rising |
| clamp_v | mean VA over the last 100 ns of the 8 ns pulses |
| decay_us | from the switch to 200 ps UP and DN pulses to GEAR falling |
| power_uw | mean supply power over the last 0.2 us of the main run, in lock, bias current excluded |
| force_ok | GEAR follows FRCV while FRC = 1 and ACQ keeps following VA |
| clear_ok | CLR takes VA under 50 mV with 8 ns pulses still running |
| gear_skew_ps | GEAR against GEARB at the half-supply crossing |

## Results

Schematic, bias block in the bench, from `signoff sim signoff/robgear.toml lsi
--corner CORNER` with C_A at 0.5 pF. CPU is user plus system time of that command.

| figure | tt (1.2 V, 27 C) | slow (ss, 1.14 V, 125 C) | fast (ff, 1.26 V, -40 C) |
|---|---|---|---|
| IB_LSI (uA) | 9.96 | 11.26 | 9.54 |
| threshold_pct | 5.28 | 5.45 | 5.14 |
| vh_v | 0.889 | 0.843 | 0.940 |
| vl_v | 0.337 | 0.324 | 0.356 |
| attack_us | 0.133 | 0.132 | 0.127 |
| clamp_v | 1.013 | 0.915 | 1.092 |
| decay_us | 0.75 | 0.62 | 0.73 |
| power_uw | 25.9 | 26.6 | 27.3 |
| force_ok, clear_ok | 1, 1 | 1, 1 | 1, 1 |
| gear_skew_ps | 5.2 | 2.0 | 4.6 |
| CPU of the run (s) | 54 | 37 | 38 |

Against the earlier single 4 us run, the threshold moved by 0.003 points or less, the
attack by under 1.5 ns and the decay by up to 20 ns, about one lock-pulse period, at
any corner. That run cost 108 to 126 CPU seconds a corner.

The threshold sits a few tenths of a point above 5 % because the leak rises with VA
(DIBL of the 4 um device, about 7 % across the window) while the diode sits at
0.33 V. The lock duty of 1 % and the acquisition duty of 40 % are both far from it.
