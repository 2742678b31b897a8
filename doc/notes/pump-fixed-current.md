# Pump current spread from the constant-gm bias

IB_CP comes from a constant-gm reference, and into cp_main's diode it measured
7.26 uA at ss, 1.14 V, -40 C and 15.1 uA at ff, 1.26 V, 125 C (operating points of
the bias with a 40-finger diode, schematic). A plain 0.6 mirror ratio would give
4.35 to 9.1 uA, outside the 4.5 to 8.0 uA of the pump_current row at both ends.
We build the master current from two parts instead, about half each at tt: 12
fingers of the IB_CP diode, and the gate voltage of a weak-inversion NMOS across
90 kOhm, held there by a follower loop. The second part falls with temperature and the first
rises, so the pump bench now reads 5.51 to 6.96 uA over tt, slow and fast at both
temperature ends (`signoff sim signoff/robgear.toml pump -j 2`, schematic).
That is -8 % to +17 % of the tt current (5.97 uA), against -27 % to +52 % for the
plain ratio. The resistor makes the current follow the rppd corner against the
transistors: with ff transistors and wcs passives it reads 5.08 uA (-40 C), and
with ss transistors and bcs passives 7.23 uA (125 C), from a scratch copy of the
configuration with those crossings.
