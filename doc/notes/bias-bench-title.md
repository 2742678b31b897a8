# Bench title line read as an element

When benches/bias.sp was pulled into a corner wrapper with `.include`, ngspice
stopped with "mal formed B source instance" on the bench's first line. An included
file has no title line, so the title text ("bias testbench ...") was parsed as a
B source. The title lines of benches/bias.sp and benches/vwin.sp now begin with `*`,
which ngspice still takes as the title when the bench is run as the top deck and
skips as a comment when it is included.
