# vco: the ring nodes' tracks at the routing pitch loaded each node with 100 fF

The first drawing ran the three ring nodes on Metal4 tracks at the block's routing
pitch (0.9 um, 0.4 um apart) across the three stages, about 100 um. Extracted, each
ring node carried 99 to 104 fF of wiring, 27.5 fF of it to the next ring node, whose
swing is opposite, and the top band at the window top ran at 1.087 GHz at slow,
125 C, 1.14 V on the ring bench (1.295 GHz on the schematic with no wiring).

Fix: the ring's tracks 2.4 um apart and the stage's own output and input tracks
1.6 um apart, nothing else moved. Each ring node now carries 72 fF (71.9, 72.4 and
71.9 fF for P1, P2 and P3; 12.5 fF between neighbours) and the top band runs at
1.174 GHz at the same point. Most of what is left is the rails and stubs inside the
stage (13 fF to its own tail node) and the ground and supply under the tracks.
