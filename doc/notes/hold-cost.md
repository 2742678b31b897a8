# hold: shorter run and a looser step limit

The hold bench ran for 2 us with the step held to 200 ps and cost 105 to 140 CPU seconds
a corner. The held state is steady well before 1 us, so the run now ends at 1 us and
takes its hold figures over the second half, which still spans two and a half REF/FB
beat periods. The step limit is now 1 ns. The REF and FB edges set the step anyway, and
a 2 us run with a 2 ns limit still took 6638 steps at tt.

The settling time moved by under 5 ps at every corner, which matters at slow, where it
sits 12 ns under its 0.2 us limit. The three hold levels stay under a thousandth of
their limits. VCTRL's deviation at slow rose from 1.9 to 4.3 uV, since the window now
starts at 0.5 us. Both runs are on the schematic, from `signoff sim signoff/robgear.toml
hold --corner CORNER`.

| figure | tt, 2 us run | tt, 1 us run | slow, 2 us | slow, 1 us | fast, 2 us | fast, 1 us |
|---|---|---|---|---|---|---|
| vctrl_dev_mv | 0.00130 | 0.00126 | 0.00188 | 0.00426 | 0.00174 | 0.00170 |
| settle_us | 0.13063 | 0.13063 | 0.18824 | 0.18824 | 0.09176 | 0.09176 |
| updn_max_v | 3.8e-6 | 3.7e-6 | 3.6e-6 | 3.5e-6 | 4.1e-6 | 4.0e-6 |
| va_max_v | 6.9e-8 | 7.3e-8 | 5.7e-7 | 5.7e-7 | 1.4e-7 | 1.4e-7 |
| CPU (s) | 138 | 49 | 140 | 35 | 105 | 29 |
