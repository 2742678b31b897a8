# pfd: UP and DN least pulses differed

With the AOI's a.b pull-down drawn as one stack, the least DN pulse was 6.7 ps longer than the least UP pulse at tt. The output on the top transistor of a stack switches the gate at a different moment than the one on the bottom, and only that asymmetry separated the two paths. The pull-down is now two half-width stacks in opposite order, and the least pulses match to within the simulator's resolution.
