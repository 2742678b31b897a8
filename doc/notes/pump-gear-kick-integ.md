# Pump bench: gear kick read by a measure that misses spikes

The gear kick is the charge that cp_wide puts on the filter when GEAR enables it
between two pulses, read from i(vwide) between 188 and 204 ns. ngspice's
`meas tran ... integ` gave 0.0318 fC at tt on the old deck, while the trapezoid of
the same saved points gave 0.0238 fC. With the loop core added to the deck the
measure read -0.169 fC, and the trapezoid still 0.0228 fC. The same measure read
-182 aC for a PFD event whose link current sums to +165 aC in the spur run, so it
goes wrong wherever the current is a few picoseconds of spikes. The bench now
integrates with `integ()` over the saved points and reads the running sum at both
ends of the window (`signoff sim signoff/robgear.toml pump --corner tt --at
temp=27`, schematic with the extracted ring). The balancing events of the spur run
are read the same way.
