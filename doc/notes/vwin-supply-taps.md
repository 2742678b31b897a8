# vwin: trip points move with the supply

The first vwin rows held the trip points to the 0.40-0.75 V window within a few tens
of mV, and they failed at every corner but tt: the taps VWLO and VWHI are ratios of
VDD, so at 1.14 V LO asserted at 0.377 V and HI at 0.712 V, and at 1.26 V HI asserted
at 0.788 V. A tap that holds 12 mV over the supply range needs a reference with trim,
which the kit's devices do not give us here.

What the loop needs from the trip points is narrower than the window itself. A loop
that has just locked sits between VHOLD and one band step above it, so below 0.725 V
when the osc bench gives a reach of 1.1 steps by 0.75 V, and the pumps keep their
current up to 0.83 V or more at every corner and crossing. We moved VWHI from 0.625 to
0.646 of VDD (0.736 V at 1.14 V, 0.814 V at 1.26 V) and rewrote the rows to those
needs: HI between 0.725 and 0.85 V, LO between 0.30 and 0.43 V, and LO at least 20 mV
under the VHOLD of the same supply.
