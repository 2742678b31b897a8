# div bench: counting edges without measures

A failed `meas` voids a signoff run, and at 2.2 GHz a divider that stops toggling would
make every FB measure fail. The bench therefore linearizes each run and finds the FB,
Q and CK rising edges from the sampled waveform with vector arithmetic. A missing edge
then shows up as a wrong ratio, never as an error. Note that ngspice 45 refuses vector
literals such as `[5 6 7]` in `let`, so the cases are coded as one number (10 M plus
the input index) in a `foreach` list.
