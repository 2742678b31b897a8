Loop run time
=============

A whole transistor run of the loop to settling costs too much for CI, so the loop
bench uses the two-run form at every corner. This page records what each run
costs and why.

Measured runs
-------------

CPU seconds of each run of the loop bench at tt, from the bench's own
``*_cpu_s`` figures (``signoff sim signoff/robgear.toml loop --corner tt``, one
ngspice thread a run, schematics):

.. list-table::
   :header-rows: 1

   * - run
     - what is on transistors
     - simulated time
     - CPU
   * - settle
     - bias, PFD, both pumps, filter, indicator, window comparators
     - 6 us
     - 711 s
   * - gear
     - the same
     - 10 us
     - 1062 s
   * - chain
     - the whole PLL from the top level, reference held
     - 60 ns
     - 146 s
   * - locked
     - the whole PLL from the top level
     - 218 ns
     - 514 s

The settling runs and the locked run go side by side, so the bench takes about
20 minutes of wall time a corner on a machine with three free cores.

The full run
------------

The locked run gives the cost of the whole transistor deck, about 2.4 s of CPU
for each nanosecond simulated at 1 GHz. A settling run of 6 us on the whole deck
would therefore take about four hours a corner, far over the 30 minutes that
the specification allows before the two-run form serves in its place. This is an
extrapolation from the locked run, not a measured full run. The full run is still
to be made as a recorded make target (``full_loop_run`` in ``signoff/pending``).

What sets the cost
------------------

The whole deck holds about 680 MOSFETs, 260 of them in the programmable divider. At
1 GHz every ring edge needs steps of a few picoseconds, and each time point costs
about 20 ms of CPU with the kit's PSP models. The settling runs drop the ring and
the dividers, about 330 devices, for a d_osc oscillator that reads the ring's
tuning curve measured by the same bench at the same corner, and the steps then
follow only the 50 MHz reference edges.

In CI
-----

A whole ``.ci/run`` on a clean clone, on 8 cores, took about 35 minutes of wall
time, of which the ``signoff run`` spec check took 1925 s. The loop bench at the
three corners sets that time, since its gear runs are the longest single runs.
