# CI over its CPU budget once the model bench came in

The first whole CI run with the model and logic benches took 196.8 CPU minutes
against 180, on 8 cores with signoff running 3 jobs and the model and loop benches 3
ngspice processes each (up to 9 at once while the loop's corners ran together). The
loop bench alone took 94.4 of them. The same loop runs cost far less CPU time on a
quiet machine: at tt the settling runs took 196 s alone against 303 s in that CI
run, the locked runs 299 s against 402 s, the corrector run 63 s against 92 s. A
second run with signoff at 2 jobs (up to 8 processes) was no better for the loop
(1993 and 1815 s at tt and slow). signoff then ran 2 jobs and the model and loop
benches kept at most 2 ngspice processes each, so that about four ran at once. The
CI run of that commit (f1258d0) took 222.9 CPU minutes and 86 minutes of wall time,
worse on both counts: its runs again cost about a third more CPU time than alone
(the model's vco_noise run 157 s at tt against 107 to 126 s before), while the
machine's load average stayed near 2 to 4, so the machine was busy with work outside
the run. The CPU time of a CI run here moves by 10 % or more with the host's load,
and neither setting keeps the budget. Trimming the work itself was tried on the
locked runs and not kept (see the note on the trimmed locked run); the cuts still to
make were put in the settling runs' behavioural divider (then thought about 40 % of
their cost) and in the locked runs. The budget stayed in signoff/pending as
ci_cpu_budget.

signoff now runs a job a core and the model and loop benches one ngspice process
each, so eight processes run while the deck benches last and never more. The CI run
of 6528cbe took 105 CPU minutes and 27.5 minutes of wall time. The benches did
little less work than in the run of f1258d0: the osc and div benches dropped about a
tenth of theirs and the others none, yet the loop bench took 50 CPU minutes against
97, the corrector 15 against 37 and the oscillator 13 against 29. The difference is
the host's load, which also made a loop run at tt vary by a tenth between two runs
on this machine a few minutes apart. The budget now holds with room, but a CI run on
a busy host may cost up to twice as much CPU time for the same work.
