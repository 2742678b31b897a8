# Band search at a fixed 0.45 V against the bias block's VHOLD

The loop bench searched its bands with VCTRL at a fixed 0.45 V, while the bias block
gives VHOLD as 0.375 of VDD (0.4305 V at the slow corner's 1.14 V). The model took
its ring points from that search and its VHOLD from the bias block, so at slow the
logic bench's RTL searched the plant at 0.4305 V and kept band 3 for N = 10 where the
transistor search had kept band 2, and the reach case kept band 19 where it expected
18. The model and loop benches now measure the bias block's VHOLD first and run the
search, the band-end points and the gear run's release at that voltage, so the ring
points, the plant's hold and the RTL's decisions all sit at the same VHOLD. The loop
figures at tt did not move (VHOLD is 0.450 V there). The vco_noise deck still finds
its band at a fixed 0.45 V, which only moves its lock point within the band.
