# VHOLD overshoot with no load

The first stability check on the unloaded follower released a 10 kOhm pull-down and
read 70 to 85 % overshoot, which looked like a poor phase margin. The output was
monotonic after its peak, and a step on the follower's input with 0 pF showed only
4 % overshoot. The peak comes from the follower's output impedance, which rises from
1.15 kOhm at DC above the loop bandwidth, so a released load current first lifts the
output before the loop pulls it back. The bench now prints the undershoot after that
peak (vhold_0pf_ring_pct), which is what shows ringing.
