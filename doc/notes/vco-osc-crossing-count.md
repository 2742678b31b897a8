# osc bench: a crossing count that is not a whole number

The osc deck counts a node's crossings as `mean(up)*length(up)`, and that
product is not always a whole number. For a run of 197 steps, two crossings
come out as 1.9999999999999998, which fails the test `nup ge 2`, so a sequence
of two crossings is dropped. When all six sequences and P1's rising edges are
dropped this way, the point is run again from the start with a run half as long
again. At tt, -40 C, 1.14 V, 13 of the 108 transients were such repeats, after
first runs of 197 or 198 time points, and with the longer repeats they took
about a sixth of the bench's time steps.

Rounding the count to the nearest whole number (`floor(... + 0.5)`) cut the
time steps by 15 to 17 % at the four temperature and supply ends of tt. But the
points that were run twice then read their frequency over 1.5 cycles in place
of 3.1, which moved single points by up to 0.064 %. The figures built from
differences of neighbouring points moved further, kvco_lo and gain_ratio by up
to 0.30 % and overlap_min_pct by 0.33 % (tt, 125 C, 1.14 V). The deck keeps the
old count for now, so that the figures stay where they were, and the fix is
left for a change that may move them.
