Range crossings
===============

The specification's slow and fast corners pair slow devices with heat, low
supply and worst-case passives, and fast devices with cold, high supply and
best-case passives. The ranges also allow the crossings, where a block can fail
though every corner passes: slow devices in the cold, fast devices in the heat at
low supply, and passives against transistors. Each block's shortest bench was run
once at four crossings, outside CI, with ``signoff sim`` on a scratch copy of the
tree whose limits file lists these corners in place of slow and fast (and the
``pfd_min_pulse_slow`` row moved to ``ss_cold``). All figures are from the
schematics.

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
are the mended ones, and the tables give their figures. The ring still fails at
ss with best-case passives, which is listed as open (see below).

- The window comparators' taps were fixed voltages, so at ff_rc_wcs the upper trip
  point left its row's band. The taps are now fractions of VDD (see
  ``doc/notes/vwin-supply-taps.md``).
- The VHOLD follower settled the held filter in 0.242 us at ss_cold, against the
  0.2 us of ``hold_settle``: the constant-gm bias gives its least current there. Its
  tail and mirror are 1.6 times wider, and the hold settles in 0.178 us (see
  ``doc/notes/bias-vhold-slew.md``).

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
     - 0.734, 0.737
     - 0.730, 0.734
     - 0.809, 0.814
     - 0.732, 0.736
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
     - 0.078
     - 0.098
     - ``hold_settle`` <= 0.2
   * - VCTRL under HOLD (mV)
     - 0.0009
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
     - 251.0
     - 169.7
     - 136.4
     - 258.9
     - ``pfd_min_pulse`` 120 to 300
   * - output skew (ps)
     - 9.52
     - 4.00
     - 3.68
     - 7.72
     - ``pfd_skew`` <= 10
   * - gain, worst of four offsets
     - 1.149
     - 1.162
     - 1.104
     - 1.156
     - ``pfd_gain`` 0.8 to 1.25
   * - indicator threshold (%)
     - 5.55
     - 5.49
     - 5.18
     - 5.45
     - ``lsi_threshold`` 3 to 7.5
   * - attack / decay (us)
     - 0.208 / 1.10
     - 0.085 / 0.361
     - 0.194 / 1.08
     - 0.090 / 0.391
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

The PFD's skew at ss_cold, 9.52 ps, is the closest of these to its row.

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

The ring, worst over the four temperature and supply ends:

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
same miss that ``signoff/pending`` lists for the corner. The crossing of ss
devices with best-case passives fails three more ring rows, and it is not
mended. In the heat (125 C, 1.14 V) band 0 overlaps band 1 by only 9.6 % and
band 1 reaches 0.99 steps above VHOLD. In the cold at 1.26 V band 0 already runs
at 0.522 GHz at VWLO, so no band gives 0.5 GHz inside the window: there the osc
bench's post-processing stops with "band 0 does not reach 0.5 GHz", and N = 10
cannot lock. Lower resistors raise the constant-gm part of the unit current as
1/R^2 but the fine current only as 1/R (``doc/vco.md``), so the bands spread.
The crossing is listed in ``signoff/pending`` as ``crossing_ss_rc_bcs``.

Duty-cycle corrector
--------------------

The dcc bench at the four crossings, both frequencies and both input duties,
gave a corrected duty of 50.15 to 51.21 % (row ``dcc_duty``, 48 to 52 %), the
worst at ss_rc_bcs with 0.5 GHz.
