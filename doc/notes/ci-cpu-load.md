# CI over its CPU budget once the model bench came in

The first whole CI run with the model and logic benches took 196.8 CPU minutes
against 180, on 8 cores with signoff running 3 jobs and the model and loop benches
3 ngspice processes each (up to 9 at once while the loop's corners ran together).
The loop bench alone took 94.4 of them. The same loop runs cost far less CPU time on
a quiet machine: at tt the settling runs took 196 s alone against 303 s in that CI
run, the locked runs 299 s against 402 s, the corrector run 63 s against 92 s. A
second run with signoff at 2 jobs (up to 8 processes) was no better for the loop
(1993 and 1815 s at tt and slow). signoff now runs 2 jobs and the model and loop
benches keep at most 2 ngspice processes each, so that about four run at once.
Trimming the work itself was tried on the locked runs and not kept (see the note on
the trimmed locked run).
