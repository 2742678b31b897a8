# Locked run without the serializer's branch, tried and not kept

To cut CPU time, the -300 ps locked run was tried at tt without the corrector, the
clock buffer and the serializer load, which hang off the ring buffer's output and do
not act on the loop (a diode kept the corrector's bias input loaded). The run took
176 CPU seconds against 299 for the whole deck. But the ring buffer's input then saw
a lighter load, the ring ran about 0.05 % slower against its tuning fit (FB fit
-0.077 % against -0.025 %), and over ten cycles the divided clock drifted by about
100 ps against the reference. The run's net charge fell from -11.8 to -9.2 fC. At slow
the whole deck's -300 ps run already reads -5.6 fC against the correction row's 5 fC
floor, so the trimmed run could turn a sound loop into a failed row there. Both locked
runs stay on the whole deck. CI's CPU budget is still missed (see the note on CI's
CPU time under load).
