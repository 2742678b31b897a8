# Lock flag one cycle behind ACQ

The lock detector counts 2 us of ACQ low through a synchroniser, so its counter sees
ACQ one reference cycle late. Without a gate the lock flag could be set for one cycle
just as ACQ rose. This was found by reading the RTL, not in a simulation. The lock
flag is now also gated by the synchronised ACQ, and every case of the logic bench
checks at every period that lock is never set later than three periods after ACQ
rises.
