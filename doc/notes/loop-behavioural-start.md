# Loop: the behavioural divider dropped its first edge

The settling runs began with a missed divided edge. XSPICE's d_osc gives no rising
edge when its first one falls within about 3 ns of the start of the run: a d_osc on
its own, set to rise first at 2.55 ns, first rose at 23.3 ns, and one set to 3.11 ns
rose on time. In the loop bench the first divided edge was due at about 1 ns, so the
PFD saw the reference and no divided clock for a whole cycle, UP stayed on for 20 ns
and VCTRL jumped by about 50 mV. The run then settled from that disturbance rather
than from the intended 1 ns step (first error 0.78 ns, a cycle late, in the first
loop bench at tt). The reference now starts 5 ns into each settling run, and the
bench refuses a start phase that would put d_osc's first edge before 4 ns. The step
at the PFD is now 0.93 ns at the first reference edge.
