# vco: ring starved on both sides did not start

A ring starved by both a PMOS and an NMOS source per stage sat at its DC balance point
for more than 20 ns below about 100 uA a stage, so the osc bench saw no edges. With
both sources in saturation each inverter device only cascodes its source and the
small-signal loop gain at the balance point is low, so the oscillation grows very
slowly. We starve the NMOS side only; the PMOS of each stage switches as a plain
inverter, the gain stays high, and the ring starts within a cycle of the bench kick.
