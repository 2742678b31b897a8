# robgear

robgear is a 0.5 to 1.0 GHz clock multiplier for the transmit side of a 2 Gb/s
serial link on IHP SG13G2. It multiplies a 50 MHz reference by N = 10 to 20 (in
steps of 2) with an integer-N charge-pump PLL around a banded three-stage ring
oscillator, and feeds a half-rate serializer through a duty-cycle corrector. A
lock-status indicator built from transistors watches the PFD's UP and DN pulses
and shifts the loop between a narrow gear (0.6 MHz, for low jitter and spur) and a
wide gear (2.4 MHz, for fast acquisition) at the same phase margin. Every analog
block is a hand-written SPICE subcircuit on the kit's 1.2 V devices, rppd
resistors and MIM capacitors.

```
 REF 50M -> pfd + aligner --UP/DN--> cp_main -----+--> VCTRL --> vco (3-stage ring,
              ^   |HOLD              cp_wide x15 -+    lf   |    5-bit band legs;
              |   |                                         |    drawn, extracted)
              |   +--UP,DN--> lsi --GEAR--> cp_wide, lf (R/4)|        |
              |                  \--ACQ, VA                 vwin      vco_buf
              |                                    LO, HI <-+         |
              +---- FB ---- div5to10 <---- div2_tspc <----------------+--> dcc --> clkbuf --> CLK_SER
              |              ^ M, RSTB
              +--> logic (rtl/: registers, sequencer, band search, lock detector)
                   reads FB, ACQ, GEAR, LO, HI; sets B0..B4, M, RSTB, HOLD, CLR, FRC
   bias: constant-gm with start-up, VHOLD follower, window taps
```

The loop runs at N x 50 MHz with N = 2M. Both pumps are fixed (6.5 uA main, fifteen
of its units in the wide gear), and the ring's Kvco follows its output frequency,
because each band bit switches a fine leg with its band leg. The loop gain
Icp x Kvco / N at N = 10 is therefore within 20 % of that at N = 20 over the tt and
fast corners' temperature and supply ends (0.90 to 1.14), but it reaches 1.51 at the
slow corner's hot, low-supply end (osc bench on the extracted ring in the CI run of
3f67f64, row `osc_gain_ratio`, out of reach in `signoff/pending`). The wide gear
adds the second pump and shunts the zero resistor to a quarter, which moves every
loop frequency up by four. VHOLD and the window taps are fractions of VDD (0.45,
0.40 and 0.784 V at 1.2 V). The circuits are in `circuits/`, one block a file,
with `circuits/robgear.spice` as the top level.

## Results

One figure a row at each of the specification's corners (tt: 1.2 V, 27 C; slow:
ss, 1.14 V, 125 C, wcs passives; fast: ff, 1.26 V, -40 C, bcs passives), the worst
over the temperature and supply ends that a row names. The ring (vco) is drawn
(`layout/vco.py`, `doc/vco_layout.md`) and every bench simulates its extracted
netlist; every other block is still its schematic. In the netlist column,
"schematic, vco extracted" marks a row whose bench simulated the drawn ring (signoff
names a bench's netlist "schematic" while any of its blocks is one, and
`doc/results.py` adds the drawn blocks that the bench simulates); the last row,
`ring_range_high`, is the drawn ring's own configuration (`signoff/robgear_vco.toml`,
the extracted ring alone). The figures come
from the CI run named in `doc/ci_runtime.rst`,
through `signoff run signoff/robgear.toml`. The loop bench's figures name their
run: settling (PFD, pumps, filter, indicator, window comparators and bias on
transistors around a behavioural ring and divider fitted at that corner), gear (the
same, released from VHOLD with an 8 ns error), or locked (the whole transistor deck,
ten reference cycles). The model bench's figures come from the Python model with
its parameters measured at that corner on the schematics and the extracted ring, and the logic bench's from
the RTL in Icarus around the model. `signoff/pending` lists everything that is open. The
status column reads the run's figures against the limit: met, open (on
`signoff/pending` with its figure), or out of reach (open after three recorded
attempts, whose records are in `doc/attempts/`).

<!-- results table: written by doc/results.py from a CI run; edit the generator -->
| row | tt | slow | fast | limit | status | bench, run | netlist |
|---|---|---|---|---|---|---|---|
| osc_range_low | 0.4482 | 0.4433 | 0.4605 | <= 0.5 GHz | met | osc | schematic, vco extracted |
| osc_range_high | 1.323 | 1.16 | 1.497 | >= 1 GHz | met | osc | schematic, vco extracted |
| osc_overlap | 28.34 | 25.73 | 30.8 | >= 10 % | met | osc | schematic, vco extracted |
| osc_overlap_mismatch | 35.79 |  |  | >= 10 % | met | osc, 5 mismatch samples | schematic, vco extracted |
| phase_margin | 55.11 | 54.41 | 54.38 | >= 50 deg | met | model | schematic, vco extracted |
| bandwidth_max | 2.911 | 2.951 | 2.955 | <= 5 MHz | met | model | schematic, vco extracted |
| bandwidth_narrow | 0.6468 |  |  | 0.5 to 0.7 MHz | met | model | schematic, vco extracted |
| bandwidth_wide | 2.572 |  |  | 2 to 2.8 MHz | met | model | schematic, vco extracted |
| lock_time | 4.58 | 4.06 | 3.76 | <= 15 us | met | model | schematic, vco extracted |
| gear_steady | 2 | 2 | 2 | <= 2 | met | model | schematic, vco extracted |
| jitter | 6.979 | 9.508 | 5.945 | <= 12 ps | met | model | schematic, vco extracted |
| reference_spur | -94.44 | -86.21 | -80.48 | <= -35 dBc | met | pump | schematic, vco extracted |
| dcc_duty | 50.05 to 50.14 | 50.23 to 50.24 | 49.82 to 49.88 | 48 to 52 % | met | dcc | schematic |
| dcc_duty_mismatch | 49.69 to 50.44 |  |  | 48 to 52 % | met | dcc, 10 mismatch samples | schematic |
| loop_lock_tt | 0.08547 |  |  | <= 100 ppm | met | loop, settling | schematic, vco extracted |
| loop_lock | 0.08547 | 1.396 | 0.003547 | <= 100 ppm | met | loop, settling | schematic, vco extracted |
| loop_count | 0 | 0 | 0 | <= 0 | met | loop, locked | schematic, vco extracted |
| loop_correction | 1 | 1 | 1 | >= 1 | met | loop, locked | schematic, vco extracted |
| static_phase_error | 22.35 | 43.84 | 25.89 | <= 200 ps | met | loop, settling | schematic, vco extracted |
| power | 5.821 |  |  | <= 18 mW | met | loop, locked | schematic, vco extracted |
| model_agreement | 4.313 | 5.342 | 5.521 | <= 20 % | met | loop, settling against the model | schematic, vco extracted |
| logic_bench | 0 |  |  | <= 0 | met | logic | configured |
| logic_calfail | 1 |  |  | >= 1 | met | logic | configured |
| logic_reset | 0 |  |  | <= 0 | met | logic | configured |
| flow_setup | 2.239 |  |  | >= 0 ns | met | flow | configured |
| flow_hold | 0.114 |  |  | >= 0 ns | met | flow | configured |
| flow_violations | 0 |  |  | <= 0 | met | flow | configured |
| osc_reach | 1.437 | 1.35 | 1.468 | >= 1.1 steps | met | osc | schematic, vco extracted |
| osc_f_high_margin | 1.323 | 1.16 | 1.497 | >= 1.25 GHz | out of reach | osc | schematic, vco extracted |
| osc_gain_ratio | 0.9459 to 1.138 | 1.018 to 1.507 | 0.8988 to 1.058 | 0.8 to 1.2 | out of reach | osc | schematic, vco extracted |
| model_gain_ratio | 0.8463 | 1.544 | 1.049 | 0.8 to 1.2 | out of reach | model | schematic, vco extracted |
| pump_window_low | 0.21 | 0.21 | 0.21 | <= 0.4 V | met | pump | schematic, vco extracted |
| pump_window_high | 0.9 | 0.85 | 0.94 | >= 0.75 V | met | pump | schematic, vco extracted |
| wide_pump_leakage | 0.4969 | 0.4239 | 0.5934 | <= 1 nA | met | pump | schematic, vco extracted |
| pump_current | 6.418 to 6.775 | 5.99 to 6.162 | 6.947 to 7.555 | 4.5 to 8 uA | met | pump | schematic, vco extracted |
| pump_match | 1.84 | 1.43 | 2.398 | <= 5 % | met | pump | schematic, vco extracted |
| pump_wide_ratio | 15 to 15.03 | 14.97 to 15.04 | 14.98 to 15.02 | 14.25 to 15.75 | met | pump | schematic, vco extracted |
| hold_vctrl | 0.001991 | 0.001881 | 0.002258 | <= 5 mV | met | hold | schematic |
| hold_settle | 0.09361 | 0.1782 | 0.05335 | <= 0.2 us | met | hold | schematic |
| hold_pulses | 7.379e-06 | 3.574e-06 | 2.243e-05 | <= 0.1 V | met | hold | schematic |
| hold_indicator | 6.611e-07 | 5.734e-07 | 1.034e-06 | <= 0.05 V | met | hold | schematic |
| lsi_threshold | 5.281 | 5.445 | 5.139 | 3 to 7.5 % | met | lsi | schematic |
| lsi_attack | 0.1333 | 0.1321 | 0.126 | <= 0.3 us | met | lsi | schematic |
| lsi_decay | 0.7536 | 0.618 | 0.7238 | <= 3 us | met | lsi | schematic |
| lsi_force | 1 | 1 | 1 | >= 1 | met | lsi | schematic |
| lsi_clear | 1 | 1 | 1 | >= 1 | met | lsi | schematic |
| pfd_min_pulse | 188.9 to 189.3 | 261.2 to 261.9 | 137.5 to 137.9 | 120 to 300 ps | met | pfd | schematic |
| pfd_min_pulse_slow |  | 261.2 |  | >= 150 ps | met | pfd | schematic |
| pfd_skew | 0.95 | 1.35 | 0.53 | <= 10 ps | met | pfd | schematic |
| pfd_gain | 1.017 to 1.165 | 1.019 to 1.153 | 1.009 to 1.101 | 0.8 to 1.25 | met | pfd | schematic |
| div_ratio | 0 | 0 | 0 | <= 0 | met | div | schematic |
| div_fmax | 3.562 | 2.5 | 4.938 | >= 2.2 GHz | met | div | schematic |
| div_first_edge | 0.4215 | 0.4614 | 0.3923 | -0.5 to 0.5 % | met | div | schematic |
| bias_startup | 0.301 | 0.375 | 0.249 | <= 1 us | met | bias | schematic |
| vwin_trip_low | 0.3969 to 0.4005 | 0.3774 to 0.3806 | 0.4159 to 0.4203 | 0.3 to 0.43 V | met | vwin | schematic |
| vwin_hold_margin | 49.53 | 49.91 | 49.55 | >= 20 mV | met | vwin | schematic |
| vwin_trip_high | 0.7808 to 0.7843 | 0.7414 to 0.7447 | 0.8191 to 0.8237 | 0.725 to 0.85 V | met | vwin | schematic |
| loop_gear_returns | 1 | 1 | 1 | >= 1 | met | loop, gear | schematic, vco extracted |
| loop_gear_shrinks | 0.001096 | 0.003909 | 0.000797 | <= 0.5 | met | loop, gear | schematic, vco extracted |
| loop_gear_lock | 16.81 | 90.25 | 23.11 | <= 100 ppm | met | loop, gear | schematic, vco extracted |
| loop_gear_changes | 2 | 2 | 2 | <= 2 | met | loop, gear | schematic, vco extracted |
| loop_gear_peak | 0.7678 | 0.8419 | 0.9855 | <= 1.1 V | met | loop, gear | schematic, vco extracted |
| loop_lock_n10 | 0.0416 | 0.2272 | 0.01653 | <= 100 ppm | met | loop, settling, N = 10 | schematic, vco extracted |
| static_phase_drift | 0.1024 | 1.79 | 0.0791 | <= 5 ps | met | loop, settling, N = 20 and 10 | schematic, vco extracted |
| loop_fb_fit | 0.02447 | 0.09849 | 0.105 | <= 0.5 % | met | loop, locked | schematic, vco extracted |
| search_decision_n10 | 0.4222 | 0.4622 | 0.3926 | -0.5 to 0.5 % | met | model | schematic, vco extracted |
| search_decision_n20 | 0.2837 | 0.3249 | 0.2559 | -0.5 to 0.5 % | met | model | schematic, vco extracted |
| vco_noise_bias | 2.962 | 2.941 | 2.837 | <= 3 ps | met | model | schematic, vco extracted |
| vco_noise_ring | 5.896 | 8.77 | 4.821 | <= 8 ps | out of reach | model | schematic, vco extracted |
| bandwidth_narrow_window | 0.6291 | 0.4329 | 0.6749 | >= 0.48 MHz | out of reach | model | schematic, vco extracted |
| ring_range_high | 1.322 | 1.16 | 1.495 | >= 1 GHz | met | ring | extracted |
<!-- end of results table -->

![lock transient](doc/lock_transient_tt.png)

The lock transient above (drawn by `make loop` of 2026-12-22 at 3f67f64, log in
`doc/runs/loop_tt.txt`; the loop bench draws it in every CI run too) is the gear run
at tt: the loop is released from VHOLD with an 8 ns phase error in the narrow gear,
the indicator's VA crosses its upper trip point (dashed) and GEAR goes wide, the error collapses, VA decays
and the loop returns to the narrow gear and stays locked. The tuning curves
(`doc/tuning_curves_tt.png`, made by `make osc`) show every band over the
control window on the extracted ring, and `doc/phase_noise_slow.png` (made by `make
phase-noise`) the output's phase noise by source in the narrow loop at the slow
corner, the worst for jitter, at the window point where it is worst (the window
top), from the model's parameters of the make model-params run that its title names.

The settling runs last 320 reference cycles, and static_phase_error and the lock
rows read their last 50, after the step's tail has died out (static_phase_drift
holds the offset's drift there). The power row counts only while CLK_SER runs at
the output frequency in the locked runs, which also meter each block's supply: at
tt the ring, its buffer and the bias draw 4.87 mW, the PFD, pumps, filter,
indicator and window comparators 0.15 mW, the dividers 0.17 mW and the corrector
and clock buffer 0.63 mW, 5.82 mW in all (CI run of f0484e1, locked runs of the
whole transistor deck, the ring extracted and the other blocks schematics).

The loop bench uses the specification's two-run form, because a whole
transistor run to settling takes about 1.8 CPU hours at tt (`make full-loop`,
recorded in `doc/runs/full_loop_tt.txt`: it settled in 0.51 us to 0.065 ppm with a
static phase error of 26.7 ps, against 22.4 ps in the two-run form; see
`doc/loop_runtime.rst`). The behavioural ring is fitted to the tuning curve that
the same bench measures on the transistor ring at that corner just before, up to
1.1 V, and the behavioural dividers carry the delay measured on the transistor
dividers.

## Model and logic

The model (`model/`) is the loop's equations, a noise budget and a time-domain
plant that steps the PFD, pumps, filter, ring, dividers and indicator one
reference period at a time. The model bench (`python3 -m model.bench model`)
measures every block at the corner on transistors (pump currents from 0 V to VDD,
the PFD's least pulse, the indicator's currents and thresholds, the filter in both
gears with every block on VCTRL, the divider's first edge after RSTB, the ring's
search points and tuning curves for every N, and the ring's noise from `.noise` and
its ISF) and computes phase margin and bandwidth over both gears, every N and both
ends of the band in use, the jitter by source under the corner's own loop, the lock
time over N steps up and down with the RTL doing the band search, and the ring
frequency at which the RTL's search race turns fast. The loop bench compares the model with
its settling run on the same phase step (`model_agreement`). The plot below is the tt
settling run of the same `make loop` (transistor PFD, pumps and filter around the
behavioural ring fitted to the extracted ring). The run settles 22 ps early, the
static phase error that the model leaves out, and the model's error is 4.3 %:

![model agreement](doc/model_agreement_tt.png)

The logic (`rtl/`, SystemVerilog) is a register block, a start-up sequencer, the
5-bit band search that counts the divided clock against the reference, and lock
and loss-of-lock detection from the indicator's ACQ and the window comparators.
Its bench (`python3 -m tests.logic.run`) runs the RTL under cocotb in Icarus
around the plant with each corner's parameters (`model/params/`, written by `make
model-params`) and checks cold starts, N steps through every N, a ring that no band brings to the
target (calibration failure), band 0 fast at VHOLD, forced gears, loss of lock
and recovery, and an Icarus reset test. `doc/model.md`,
`doc/model_measurements.md` and `doc/logic.md` describe them.

The datasheet, `doc/datasheet.md`, is written by `doc/datasheet.py` from the folders
of the CI run that its first line names (`python3 doc/datasheet.py --help` lists the
inputs).

Further pages: `doc/vco.md` and `doc/vco_noise.md` (the ring and its noise),
`doc/vco_layout.md` (the drawn ring),
`doc/dcc.md` (the corrector), `doc/lsi.md` (the indicator), `doc/flow.md` (the
logic's physical flow),
`doc/crossings.rst` (the blocks at the range crossings),
`doc/design_review.rst` (review findings and what covers each),
`doc/row_checks.rst` (rows tried on broken copies), `doc/ci_runtime.rst` and
`doc/loop_runtime.rst` (CPU time), and `doc/notes/` (one note for each design
failure, with its cause and fix).

## Tools

The project needs ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, the OpenROAD
flow scripts under `$FLOW_HOME` with OpenROAD and Yosys on the path (the logic's
physical flow, `doc/flow.md`), KLayout (it
draws the ring from the kit's device cells, SG13_dev, found through
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`, which the Makefile sets),
Python 3 with NumPy, Matplotlib, pytest and cocotb, Icarus Verilog (iverilog and
vvp), and the `signoff` command, which also runs the kit's DRC deck and Magic and
netgen for the ring's LVS and extraction. `signoff` is the project's
sign-off: only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that every check that failed is on the pending list.

## Plots

Every committed plot is drawn by a make target, and its title or caption names the
run that drew it.

| plot | what it shows | drawn by |
|---|---|---|
| `doc/lock_transient_tt.png` | the gear run at tt: phase error, VCTRL, the indicator's VA and GEAR | `make loop` |
| `doc/model_agreement_tt.png` | the model against the settling run on the same phase step | `make loop` |
| `doc/tuning_curves_tt.png` | every band over the control window, extracted ring, tt | `make osc` |
| `doc/phase_noise_slow.png` | phase noise by source at the slow corner's worst window point | `make phase-noise` (also run by `make model-params`) |
| `doc/vco_layout.png` | the drawn ring | `make layout-png` |
| `doc/logic_layout.png` | the logic after the OpenROAD flow | `make flow` |
| `doc/runs/lock_transient_*.png` | the loop at the slow and fast corners | `make loop-corners` |
| `doc/runs/full_loop_tt.png` | the whole transistor loop at tt to settling | `make full-loop` |

## Use

    make loop          # the loop at the typical corner, with its lock transient in doc/
    make layout        # the drawn ring's GDS and extracted netlist in build/ (never committed)
    make model-params  # the model bench at every corner, its parameters into model/params/
    make test          # unit tests, then signoff run on every configuration in signoff/

Longer runs, outside CI, each writing its record to `doc/runs/` (failures too):

    make loop-corners  # the loop bench at slow and fast (make loop runs tt), records in doc/runs/
    make full-loop     # the whole transistor loop at tt, from a phase step to settling
    make crossings     # the short benches at three crossings of the corners
    make mismatch      # the oscillator and corrector over 30 mismatch samples
    make flow          # the logic through the OpenROAD flow, with its layout picture

`make loop` runs the loop bench at tt with an ngspice process a core and keeps its
log in `doc/runs/loop_tt.txt`. On a fresh
clone of bdd3d24 with an empty HOME and 8 cores it drew the ring first and took 8.1
minutes of wall time and 27 CPU minutes (`doc/loop_runtime.rst` gives each run's
CPU time). It runs to its end, copies the lock transient
to `doc/`, prints every figure of the loop bench, and names the rows that have no
figure yet. `make osc` runs the oscillator bench at the typical corner and writes its
tuning curves to `doc/`, `make phase-noise` draws the phase noise by source at the
slow corner's worst window point from `model/params/` (`make model-params` runs it
too), and `make loop-corners` runs the loop at the slow and fast corners, with its
logs and plots in `doc/runs/`.

`make layout` draws the ring (`layout/vco.py`), has signoff extract it and joins
each transistor's fingers (`layout/fingers.py`); `make test` and every signoff run
of `signoff/robgear.toml` need it first, and `signoff run signoff/robgear_vco.toml`
judges the drawing itself (DRC, LVS, extraction and the ring's top band on the
extracted netlist). `make layout-png` draws `doc/vco_layout.png`, and `make
vco-compare` writes the extracted ring against its schematic into
`doc/vco_layout.md`.

`make test` is the CI's command. It runs signoff with a job a core and each model and
loop bench with one ngspice process (the Makefile's `JOBS` and `PROCESSES`, with
`ROBGEAR_PROCESSES` passed to the benches), so that jobs times processes is the
cores. On a clean clone of 0b8fa1a with 8 cores the whole `.ci/run` took 40.3
minutes of wall time and 190.9 CPU minutes, against 45 minutes and 200 CPU minutes, and
would take about 116 minutes on 2 cores (`doc/ci_runtime.rst`, which also gives each
bench's time). The run of 3f67f64, the same benches, took 37.9 minutes and 185 CPU
minutes; it added the logic's OpenROAD flow (2.2 minutes). The run of
f56f69e took 58.4 minutes and 247 CPU minutes on a machine busy with other runs, and
c835cf8 35.5 minutes and 171 CPU minutes. The model bench works its noise budget at
three places of the window, which adds no ngspice run; f0484e1 took 33.9 minutes and 166 CPU minutes on
the same benches. Against ce12c2c (34.8 minutes, 164 CPU minutes) the pump bench, which
now runs the loop core and the ring for the spur, went from 5.2 to 15.2 minutes of run
time, and the loop bench, whose settling runs are now 320 cycles, took 46.7 CPU
minutes against 46.4 on a less loaded host. 97aede2, the same benches with the loop
bench's own filter runs, took
31.9 minutes and 152 CPU minutes; the difference is the host's load
(`doc/notes/ci-cpu-load.md`). 97aede2 added the divider's first-edge runs to the div
and model benches (div 12.7 minutes of run time, model 35.3 CPU minutes in the later
run) and the planted fault div_first_edge_early, which runs the div bench at every
corner (12.0 minutes). The runs of b94a393 and ba58660 took 37.6 and 27.9 minutes and
155 and 125 CPU minutes; the drawn ring's own DRC, LVS, extraction and ring bench take
under two minutes (signoff's timings).
