# Loop: the locked runs' offsets were lopsided

The locked runs placed the reference source 300 ps before or after the chain run's
first FB edge. The reference reaches the PFD through the receiver, which adds about
120 ps, so the offsets at the PFD came out at +177 and -423 ps (loop bench at tt,
whole transistor deck, before the fix). The chain run now ends with one reference
edge and measures the lag from the source to the PFD input, and the locked runs
subtract it. The offsets at the PFD are now +288 and -307 ps at tt and +307 and -292
ps at slow, and the bench prints them (`offset_p300_ps`, `offset_m300_ps`). The
remaining 12 ps or less come from the 30 ps time step of the whole deck.
