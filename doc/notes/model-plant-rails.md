# Model: VCTRL left the supply with an unreachable band

With band 0 forced at N = 20, the model's plant ran VCTRL up to 10.9 V in 400 reference
periods at tt, and with band 31 forced at N = 10 down to -2.0 V. The pump tables were
measured from 0.1 to 1.1 V and the plant held their end currents past those points,
the ring's tuning curve went on straight past its measured points, and nothing held
the filter nodes to the supply.

The model bench now sweeps the pumps from ground to the corner's VDD in 24 equal
steps, so the tables show each pump's current dying at its own rail, and the plant
takes zero current past the sweep. The ring's curve holds its end values past the
measured VCTRL range, and both filter nodes are held within 0 V and VDD. With the pump
tables of a model bench run at tt, the same two cases end at 1.1995 V and 0.3 mV
after 2000 periods.

| pump current at tt | at 0 V | at 1.2 V |
|---|---|---|
| main UP | 5.945 uA | 0.27 nA the wrong way |
| main DN | 0.08 nA the wrong way | 6.002 uA |
| wide UP | 89.3 uA | 2.4 nA the wrong way |
| wide DN | 0.93 nA the wrong way | 90.16 uA |

At the rails the off switch leaks against the pump. The same deck with the tt models
at 125 C gave 29 nA of it on the wide UP sweep and 17 nA on the wide DN sweep, over
the 10 nA that the bench used to take as a swapped meter. The bench now fails a
current only when more than 1 % of the pump's own current flows the wrong way, and
floors the leakage at zero.
