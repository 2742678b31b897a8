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

At the rails the off switch leaks against the pump: at most 4.3 nA (the wide pump at
slow, ss and 125 C) in the model-params runs of every corner, under the 10 nA that the
bench takes as a swapped meter, so that check stands as it was.
