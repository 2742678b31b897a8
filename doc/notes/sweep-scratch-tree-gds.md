# sweeps: the passive crossing's scratch tree had no drawn ring

The crossing with ss devices and best-case passives is not a corner of the
specification, so benches/sweep.py runs it in a scratch copy whose limits file adds
that corner. The copy took the extracted ring (build/extracted) but not the GDS
(build/gds), and signoff refuses a drawn cell whose layout file is missing, so every
bench that simulates the ring (osc, pump) gave "not measured" in the first make
crossings. The benches without the ring ran and were met.

Fix: the scratch tree copies build/gds too, and the sweep can run one named run again
(--only) while keeping the other runs' sections of the record, each with its own run
date. The crossing was run again and met every row.
