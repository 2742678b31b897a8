Range crossings
===============

The specification's slow and fast corners pair slow devices with heat, low
supply and worst-case passives, and fast devices with cold, high supply and
best-case passives. The ranges also allow the crossings, where a block can fail
though every corner passes: slow devices in the cold, fast devices in the heat at
low supply, and passives against transistors. Each block's shortest bench was run
once at four crossings, outside CI, with ``signoff sim`` on a scratch copy of the
tree whose limits file lists these corners in place of slow and fast (and the
``pfd_min_pulse_slow`` row moved to ``ss_cold``). The figures of the blocks other
than the ring are from the schematics. The ring's come from the schematic in its
first table and from the extracted ring in the two after it.

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - supply
     - temperature
     - res, cap
   * - ss_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - ff_rc_wcs
     - ff
     - 1.26 V
     - -40 C (pump, osc: -40 and 125 C)
     - wcs
   * - ss_rc_bcs
     - ss
     - 1.14 V
     - 125 C (pump, osc: -40 and 125 C)
     - bcs

Two crossings failed when first run and were mended; the circuits in the tree
are the mended ones, and the tables give their figures. The ring's band 0 ran above
0.5 GHz at ss with best-case passives, on the schematic and again on the extracted
ring, and its band floor was lowered (see below).

- The window comparators' taps were fixed voltages, so at ff_rc_wcs the upper trip
  point left its row's band. The taps are now fractions of VDD (note "vwin: trip
  points move with the supply").
- The VHOLD follower settled the held filter in 0.242 us at ss_cold, against the
  0.2 us of ``hold_settle``: the constant-gm bias gives its least current there. Its
  tail and mirror are 1.6 times wider, and the hold settles in 0.178 us (note
  "VHOLD follower too slow at the slow corner").

Two more figures met their rows with too little in hand, and were mended so that
each keeps a tenth of its row's span at every corner and crossing:

- HI released at 0.730 V at ff_hot_low, against the 0.725 V floor of
  ``vwin_trip_high``. VWHI is now 0.654 of VDD instead of 0.646, and the lowest
  release is 0.739 V (note "vwin: HI release close to its floor at ff, 125 C,
  1.14 V").
- The PFD's skew was 9.52 ps at ss_cold, against the 10 ps of ``pfd_skew``. The
  aligner's true-path inverter has a narrower NMOS, and the skew is 2.2 ps at most
  (note "pfd: aligner skew close to its row at ss, -40 C").

The bias, window, hold, PFD and indicator figures below come from these circuits.
The ss_cold and ff_hot_low runs were made in the project tree, and the passives'
crossings in a scratch copy whose limits file adds the four crossings of the table
above as corners, next to tt, slow and fast:

.. code-block:: sh

   signoff sim signoff/robgear.toml vwin bias hold pfd lsi --corner slow --at temp=-40 --out /tmp/crossb/crossings/ss_cold -j 2
   signoff sim signoff/robgear.toml vwin bias hold pfd lsi --corner fast --at temp=125 --at vdd=1.14 --out /tmp/crossb/crossings/ff_hot_low -j 2
   # scratch copy
   signoff sim signoff/robgear.toml vwin bias hold pfd lsi --corner ff_rc_wcs --at temp=-40 --out /tmp/crossb/crossings/ff_rc_wcs -j 2
   signoff sim signoff/robgear.toml vwin bias hold pfd lsi --corner ss_rc_bcs --at temp=125 --out /tmp/crossb/crossings/ss_rc_bcs -j 2

``--corner`` judges every row at the corner it names, so ``pfd_min_pulse_slow``
(150 ps, a row of the slow corner alone) reads as missed at ff_rc_wcs with 137.5 ps.
That figure is held by ``pfd_min_pulse`` there.

Bias, window comparators and hold
---------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_low
     - ff_rc_wcs
     - ss_rc_bcs
     - row
   * - bias start-up (us)
     - 0.319
     - 0.313
     - 0.263
     - 0.359
     - ``bias_startup`` <= 1
   * - least bias output (uA)
     - 7.22
     - 14.61
     - 7.42
     - 14.60
     -
   * - VHOLD (V)
     - 0.4294
     - 0.4288
     - 0.4690
     - 0.4319
     -
   * - lower trip points (V)
     - 0.378, 0.381
     - 0.376, 0.379
     - 0.416, 0.420
     - 0.377, 0.380
     - ``vwin_trip_low`` 0.30 to 0.43
   * - upper trip points (V)
     - 0.743, 0.746
     - 0.739, 0.743
     - 0.819, 0.824
     - 0.741, 0.745
     - ``vwin_trip_high`` 0.725 to 0.85
   * - hold margin (mV)
     - 48.6
     - 49.3
     - 48.6
     - 51.5
     - ``vwin_hold_margin`` >= 20
   * - hold settling (us)
     - 0.178
     - 0.055
     - 0.079
     - 0.098
     - ``hold_settle`` <= 0.2
   * - VCTRL under HOLD (mV)
     - 0.0010
     - 0.0020
     - 0.0014
     - 0.0020
     - ``hold_vctrl`` <= 5

PFD, indicator and dividers
---------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_low
     - ff_rc_wcs
     - ss_rc_bcs
     - row
   * - least UP or DN pulse (ps)
     - 253.3
     - 171.0
     - 137.5
     - 261.2
     - ``pfd_min_pulse`` 120 to 300
   * - output skew (ps)
     - 2.18
     - 2.15
     - 0.53
     - 1.35
     - ``pfd_skew`` <= 10
   * - gain, worst of four offsets
     - 1.148
     - 1.156
     - 1.101
     - 1.154
     - ``pfd_gain`` 0.8 to 1.25
   * - indicator threshold (%)
     - 5.57
     - 5.40
     - 5.18
     - 5.45
     - ``lsi_threshold`` 3 to 7.5
   * - attack / decay (us)
     - 0.206 / 1.13
     - 0.085 / 0.362
     - 0.192 / 1.10
     - 0.089 / 0.393
     - ``lsi_attack`` <= 0.3, ``lsi_decay`` <= 3
   * - force and clear checks
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     - ``lsi_force``, ``lsi_clear``
   * - highest divided input (GHz)
     - 2.50
     - 3.75
     - 4.81
     - 2.44
     - ``div_fmax`` >= 2.2
   * - divider delay (ps)
     - 713
     - 485
     - 386
     - 740
     -

The divider figures are from the first run, since div2_tspc and div5to10 have not
changed. The indicator's figures differ from the first run by up to 0.09 points of
threshold and 0.03 us of decay. The lsi bench at ff_hot_low on the circuits before
the tap and aligner changes gives exactly the figures above, so the difference is
older than these changes.

Pumps and ring
--------------

The pump and osc benches run at both temperature ends (and the osc bench at
both supply ends) of each crossing, as their rows ask at the corners, on the
ring's second pass. The pump table gives the worst over the two temperatures,
except the spur, which its row reads at the crossing's own temperature. At
ss_rc_bcs, -40 C, 1.26 V the osc bench gave only its tuning table (see below),
so that column's ring figures other than the lowest band are over the other
three ends.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_low
     - ff_rc_wcs
     - ss_rc_bcs
     - row
   * - main pump UP and DN (uA)
     - 5.51 to 5.67
     - 6.12 to 6.64
     - 5.08 to 5.45
     - 6.89 to 7.23
     - ``pump_current`` 4.5 to 8
   * - match (%)
     - 1.58
     - 3.05
     - 3.04
     - 1.67
     - ``pump_match`` <= 5
   * - window (V)
     - 0.21 to 0.86
     - 0.20 to 0.83
     - 0.19 to 0.96
     - 0.22 to 0.83
     - ``pump_window_low`` <= 0.4, ``pump_window_high`` >= 0.75
   * - wide over main
     - 14.98 to 15.04
     - 14.98 to 15.02
     - 14.97 to 15.01
     - 14.94 to 15.05
     - ``pump_wide_ratio`` 14.25 to 15.75
   * - wide pump leakage (nA)
     - 0.42
     - 0.51
     - 0.59
     - 0.42
     - ``wide_pump_leakage`` <= 1
   * - reference spur (dBc)
     - -95.6
     - -70.5
     - -74.3
     - -88.9
     - ``reference_spur`` <= -35

The ring's schematic on its second pass, with VWHI still at 0.646 of VDD, worst
over the four temperature and supply ends:

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_low
     - ff_rc_wcs
     - ss_rc_bcs
     - row
   * - lowest band at VWLO (GHz)
     - 0.489
     - 0.493
     - 0.446
     - **0.522**
     - ``osc_range_low`` <= 0.5
   * - highest band at VWHI (GHz)
     - 1.264
     - 1.571
     - 1.397
     - 1.341
     - ``osc_f_high_margin`` >= 1.25
   * - least overlap (%)
     - 17.6
     - 21.8
     - 28.2
     - **9.6**
     - ``osc_overlap`` >= 10
   * - least reach (steps)
     - 1.24
     - 1.25
     - 1.41
     - **0.99**
     - ``osc_reach`` >= 1.1
   * - gain ratio
     - **0.72 to 1.27**
     - 0.84 to 0.94
     - 0.80 to 0.89
     - **0.91 to 1.32**
     - ``osc_gain_ratio`` 0.8 to 1.2

ss_cold with its ends is the slow corner at -40 C, so its gain ratio is the
same miss that ``signoff/pending`` lists for the corner. On the schematic the
crossing of ss devices with best-case passives failed three more ring rows. In
the heat (125 C, 1.14 V) band 0 overlapped band 1 by only 9.6 % and band 1
reached 0.99 steps above VHOLD. In the cold at 1.26 V band 0 already ran at
0.522 GHz at VWLO, so no band gave 0.5 GHz inside the window: there the osc
bench's post-processing stops with "band 0 does not reach 0.5 GHz", and N = 10
cannot lock. Lower resistors raise the constant-gm part of the unit current as
1/R^2 but the fine current only as 1/R ("vco: banded ring oscillator"), so the
bands spread. The extracted ring below still missed in the cold, and was mended
there.

Ring at ss with best-case passives, extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The osc bench was run on the drawn ring's extraction (every bench's netlist of
the ring), with the circuits of this page, in the scratch copy. The osc rows name
both temperature and both supply ends, so the one command runs all four, each
with ss devices and res, cap and hbt at bcs:

.. code-block:: sh

   signoff sim signoff/robgear.toml osc --corner ss_rc_bcs --samples 0 --out /tmp/floor/runs/a2_ss_rc_bcs -j 2

With the band floor at 40 fingers, band 0 ran at 0.511 GHz at VWLO in the cold at
1.26 V, so N = 10 could not lock there, and that end's post-processing stopped
with "band 0 does not reach 0.5 GHz from 0.42 to 1.10 V" before the gain ratio.
The floor is now 34 fingers (note "vco: band 0 above 0.5 GHz at ss with
best-case passives"). Each cell gives the 34-finger ring's figure, then the
40-finger ring's in parentheses:

.. list-table::
   :header-rows: 1

   * - figure
     - -40 C, 1.14 V
     - -40 C, 1.26 V
     - 125 C, 1.14 V
     - 125 C, 1.26 V
     - row
   * - lowest band at VWLO (GHz)
     - 0.402 (0.420)
     - 0.486 (**0.511**)
     - 0.358 (0.381)
     - 0.394 (0.418)
     - ``osc_range_low`` <= 0.5
   * - highest band at VWHI (GHz)
     - 1.272 (1.279)
     - 1.456 (1.464)
     - **1.225** (**1.229**)
     - 1.405 (1.410)
     - ``osc_range_high`` >= 1.0, ``osc_f_high_margin`` >= 1.25
   * - least overlap (%)
     - 31.6 (31.5)
     - 27.6 (32.1)
     - 11.5 (11.5)
     - 18.6 (18.7)
     - ``osc_overlap`` >= 10
   * - least reach (steps)
     - 1.50 (1.49)
     - 1.25 (1.31)
     - 1.17 (1.16)
     - 1.28 (1.12)
     - ``osc_reach`` >= 1.1
   * - gain ratio
     - **1.250** (1.127)
     - 1.130 (not measured)
     - **1.610** (**1.525**)
     - 1.085 (0.895)
     - ``osc_gain_ratio`` 0.8 to 1.2

The specification's osc rows are met at all four ends. Two project rows are not,
and both are open at the slow corner as well. The top band gives 1.225 GHz in the
heat at 1.14 V, under the project's 1.25 GHz margin but over the specification's
1.0 GHz. The gain ratio is 1.61 there and 1.25 in the cold at 1.14 V, because the
lower floor leaves the fine current as it was and raises Kvco against the
frequency at the bands kept for 0.5 GHz. Band 0 overlaps band 1 by 11.5 % in the
heat at 1.14 V, unchanged, since that overlap depends on the fine floor and B0,
not on the band floor. Reach in the heat at 1.26 V rose because band 2 now runs
under 0.5 GHz at VHOLD, so band 1 is no longer kept for any lock point.

The osc bench at the other crossings, on the extracted ring, worst over the ends
that each crossing's osc rows run. ss_cold and ff_hot_low are the slow and fast
corners' devices and passives, so their figures are the -40 C ends of the slow
corner and the 125 C ends of the fast corner, both supplies, from the corner run.
ff_rc_wcs ran all four ends. Both runs were made in the scratch copy, whose
extracted ring is the same file as the project's. The figures in parentheses
are again the 40-finger ring's:

.. code-block:: sh

   signoff sim signoff/robgear.toml osc --corner tt,slow,fast --out /tmp/floor/runs/a2_corners -j 2
   signoff sim signoff/robgear.toml osc --corner ff_rc_wcs --samples 0 --out /tmp/floor/runs/a2_ff_rc_wcs -j 2

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold
     - ff_hot_low
     - ff_rc_wcs
     - row
   * - lowest band at VWLO (GHz)
     - 0.445 (0.474)
     - 0.399 (0.420)
     - 0.424 (0.446)
     - ``osc_range_low`` <= 0.5
   * - highest band at VWHI (GHz)
     - **1.158** (**1.165**)
     - 1.476 (1.483)
     - 1.328 (1.336)
     - ``osc_range_high`` >= 1.0, ``osc_f_high_margin`` >= 1.25
   * - least overlap (%)
     - 31.7 (30.0)
     - 23.0 (23.0)
     - 28.7 (29.0)
     - ``osc_overlap`` >= 10
   * - least reach (steps)
     - 1.30 (1.29)
     - 1.32 (1.28)
     - 1.45 (1.45)
     - ``osc_reach`` >= 1.1
   * - gain ratio
     - 1.07 to 1.08 (1.03 to 1.12)
     - 0.98 to 1.01 (**0.79** to 0.97)
     - 0.83 to 0.99 (0.82 to 0.97)
     - ``osc_gain_ratio`` 0.8 to 1.2

At ss_cold the top band stays under the 1.25 GHz margin (1.158 GHz), as at the
slow corner, where ``osc_f_high_margin`` is open.

Duty-cycle corrector
--------------------

The dcc bench at the four crossings, both frequencies and both input duties, on
the schematic. Under mismatch the corrector read 51.86 % at ff_hot_low (sample 6,
0.5 GHz, 60 % input), less than a tenth of the row's span inside its 52 %. Its sense
dividers now use wider resistor units with a short top unit, and its integrator's
input pair is four times wider (note "dcc: thin duty margin under mismatch at the
hot crossing"). The ss_cold and ff_hot_low runs were made in the project tree, the
passives' crossings in the scratch copy:

.. code-block:: sh

   signoff sim signoff/robgear.toml dcc --corner slow --at temp=-40 --samples 10 -j 2
   signoff sim signoff/robgear.toml dcc --corner fast --at temp=125 --at vdd=1.14 --samples 10 -j 2
   signoff sim signoff/robgear.toml dcc --corner ff_rc_wcs,ss_rc_bcs --samples 0 -j 2

.. list-table::
   :header-rows: 1

   * - crossing
     - duty before (%)
     - 10 samples before (%)
     - duty after (%)
     - 10 samples after (%)
     - row
   * - ss_cold
     - 50.32 to 50.50
     - 49.92 to 51.43
     - 50.04 to 50.16
     - 49.84 to 50.51
     - ``dcc_duty``, ``dcc_duty_mismatch`` 48 to 52
   * - ff_hot_low
     - 49.78 to 51.09
     - 49.36 to **51.86**
     - 49.69 to 50.59
     - 49.49 to 51.14
     -
   * - ff_rc_wcs
     - 49.99 to 50.18
     -
     - 49.78 to 49.91
     -
     -
   * - ss_rc_bcs
     - 50.30 to 51.20
     -
     - 50.02 to 50.66
     -
     -
