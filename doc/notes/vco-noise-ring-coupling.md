# vco_noise: a shared bias block coupled the reference and kicked rings

In the first kick runs the three rings took IB_VCO, IB_DCC and IB_LSI from one bias
block. Between kicks the edge offset of a kicked ring against the reference then
drifted by -0.02 to +0.04 ps a cycle, roughly in proportion to the phase the kicked
ring had gathered (-16 ps to +53 ps), so the rings were pulling each other through
the shared bias core. Over the three cycles between kicks that is up to 0.12 ps,
against kick steps of 0.1 to 4 ps (tt, 3 and 6 fC kicks).

Each ring now has its own bias block. With 1.5 and 3 fC kicks the drift is below the
edge-to-edge scatter of about 0.03 ps, and the two rings agree before the first kick
to within 1 fs.
