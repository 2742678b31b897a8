# osc_gain_ratio, attempt 5: the ring of commit e2c3dc9

The ring of attempt 4 with twice the source resistance on every leg, on the
reference and on the fine mirror (0.1 V at tt), a sum diode of three 732 um / 1 um
devices and a 3.4 kHz leg filter.

The osc bench on the schematic read 0.716 at slow, -40 C, 1.26 V and 1.266 at slow,
125 C, 1.14 V, with 0.79 at tt, 125 C, 1.26 V, and 0.84 to 0.94 over the fast
corner's ends, against the row's 0.8 to 1.2. The 0.5 GHz lock point moves about
0.2 V between the slow ends. The ring's own gain is least at band 0 in the cold and
falls near the top of its range in the heat, so Kvco over the output frequency at
the two lock points moves in opposite directions, a 1.77 to 1 spread against the
row's 1.5 to 1. A change of the fine current's floor moves the whole spread and
does not narrow it.

Run: `signoff sim signoff/robgear.toml osc --corner tt,slow,fast` at commit e2c3dc9
(schematic). The figures are the ones recorded with the attempt in commit bac8e12.
On the extracted ring of commit b94a393 the same row reads 0.785 to 1.464 (CI run of
ce12c2c).
