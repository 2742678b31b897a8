# cp_main UP side dead at ss, -40 C, 1.14 V

The first cut's PMOS bias and cascode stack needed about two PMOS thresholds from
the supply, so at ss, -40 C and 1.14 V the UP source fell to 0.0003 uA against
5.2 uA of DN ("Review of the first loop", D7). In the redesign the PMOS cascode
gate is one diode at the cascode's current density plus the drop of 2.5 uA in
76 kOhm, which leaves the mirror 0.15 to 0.3 V of drain-source voltage. The
mirrors are 8u/4u (PMOS) and 4u/2u (NMOS) so that their gate voltage stays large
enough for the low-voltage cascodes at ff and 125 C. In a dc sweep of the first
sizes there (1.26 V), both master cascodes sat in triode and DN was 7 % above UP. The pump bench
(`signoff sim signoff/robgear.toml pump -j 2`, schematic) now gives 5.51 uA UP
and 5.54 uA DN at slow and -40 C, with the window from 0.14 to 0.95 V.
