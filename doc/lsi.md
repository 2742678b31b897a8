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

`benches/lsi.sp` runs five instances fed from one bias block in a 4 us transient.
UP and DN come from pulse sources behind transistor inverters, and GEAR and GEARB
carry gate loads of about 30 fF.

| figure | how it is measured |
|---|---|
| threshold_pct | VA slope at OR duties of 3 % and 7 %, both started at VA = 0.6 V, interpolated to zero slope |
| vh_v, vl_v | VA ramped through 1 kOhm from 0 to VDD and back over 4 us, read at the ACQ edges |
| attack_us | 8 ns UP pulses at 50 MHz from VA = 0 to GEAR rising |
| clamp_v | mean VA over the last 100 ns of the 8 ns pulses |
| decay_us | from the switch to 200 ps UP and DN pulses to GEAR falling |
| power_uw | mean supply power in lock, bias current excluded |
| force_ok | GEAR follows FRCV while FRC = 1 and ACQ keeps following VA |
| clear_ok | CLR takes VA under 50 mV with 8 ns pulses still running |
| gear_skew_ps | GEAR against GEARB at the half-supply crossing |

## Results

Schematic, bias block in the bench, from `signoff sim signoff/robgear.toml lsi
--corner CORNER` with C_A at 0.5 pF.

| figure | tt (1.2 V, 27 C) | slow (ss, 1.14 V, 125 C) | fast (ff, 1.26 V, -40 C) |
|---|---|---|---|
| IB_LSI (uA) | 9.96 | 11.26 | 9.54 |
| threshold_pct | 5.60 | 5.71 | 5.45 |
| vh_v | 0.890 | 0.843 | 0.940 |
| vl_v | 0.336 | 0.323 | 0.356 |
| attack_us | 0.134 | 0.133 | 0.129 |
| clamp_v | 1.013 | 0.915 | 1.092 |
| decay_us | 0.73 | 0.61 | 0.73 |
| power_uw | 25.9 | 26.6 | 27.3 |
| force_ok, clear_ok | 1, 1 | 1, 1 | 1, 1 |
| gear_skew_ps | 5.2 | 2.0 | 4.6 |

The threshold sits about half a point above 5 % because the leak rises with VA
(DIBL of the 4 um device, about 7 % across the window) while the diode sits at
0.33 V. The lock duty of 1 % and the acquisition duty of 40 % are both far from it.
