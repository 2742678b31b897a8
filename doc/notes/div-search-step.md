# div: the search and timing runs' steps decide their figures

The M = 5 search runs and the M = 10 timing run cannot take a coarser step for a
saving. With the step limit of the search runs at a tenth of the input period instead
of a twentieth, the 3.5 GHz run failed at tt and fmax came out 3.4375 GHz against 3.5.
The chain's limit at tt lies between 3.5 and 3.5625 GHz and close enough to 3.5 that the
integration decides the verdict there. The delay of the M = 10 run is as sensitive. A
limit of a 25th of the period instead of a 50th, with the same sampling grid, moved
delay_ps from 524.07 to 532.75 at tt and power_uw from 173.71 to 174.65. A change of
either step is a change of the figures and has to be judged as one.

The span of the runs is another matter. The trajectory up to the third FB edge hardly
depends on when the run stops, so a shorter run gives the same first three edges and the
same verdict, as long as it still reaches the third edge of a chain that divides.
