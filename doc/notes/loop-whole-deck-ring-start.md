# Whole transistor deck: the PFD's state once FB was high in reset

With div5to10 holding FB high in reset, the chain run of the model bench at tt sat in
ngspice's transient operating point for over 10 minutes: dynamic and true gmin
stepping and source stepping all failed, with singular-matrix warnings on corrector
and divider nodes. The deck starts the ring with .ic v(xpll.p1)=0 and holds HOLD low,
so the PFD sees FB high at the operating point.

Dropping the ring's .ic let the operating point solve, and the drawn ring then started
by itself within 5 ns. It left two faults. The PFD's FB flip-flop was solved as set, as
if FB had just risen, so DN pumped VCTRL from 0.511 to 0.41 V before the first FB
edge and the chain run measured the ring at 0.916 GHz instead of 1.0 GHz. And the
ring's start, from its balanced operating point, came at a different time in the
locked runs (whose .ic also presets the corrector) than in the chain run, so the
locked runs' reference, placed from the chain run's first FB edge, landed 0.51 ns
off, and loop_correction read the wrong sign at tt.

Fix: in the chip HOLD clears that flip-flop during the search, and when HOLD falls
it waits, cleared, for FB's next rising edge. The whole deck now starts it in that
state by .ic on its four NAND nodes, and keeps the ring's .ic. The operating point
then solves by dynamic gmin stepping at tt, slow and fast, DN stays low until the
first FB edge, and the ring starts at the same time in every run of the deck.
