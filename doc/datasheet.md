<!-- Written by doc/datasheet.py from CI run of 0b8fa1a. Do not edit by hand; run the generator again. -->

# robgear

robgear is a clock multiplier for the transmit side of a 2 Gb/s serial link on IHP SG13G2. It multiplies a 50 MHz reference by N = 10 to 20 in steps of 2, which gives 0.5 to 1 GHz, and drives a half-rate serializer through a duty-cycle corrector and a clock buffer (CLK_SER). The loop is an integer-N charge-pump PLL around a three-stage current-starved ring with 5-bit band legs, and every analog block is built from the kit's transistors, resistors and MIM capacitors.

A lock-status indicator watches the PFD's UP and DN pulses and shifts the loop between two gears. While the loop is out of lock the pulses are wide, the indicator's capacitor charges and the loop goes to the wide gear, which adds a second pump and shunts the zero resistor, so the loop acquires fast at the same phase margin. In lock the pulses are short, the capacitor leaks down and the narrow gear keeps jitter and the reference spur low. A small logic block picks the ring's band by a binary search with the control voltage held at VHOLD, releases the loop and reports lock. The corrector integrates CLK_SER's mean level against a fixed share of VDD and moves the edges of a starved ramp until the two balance, so the serializer sees a balanced clock (row dcc_duty).

## Operating conditions

| condition | least | typical | greatest | unit |
|---|---|---|---|---|
| supply VDD | 1.14 | 1.2 | 1.26 | V |
| temperature | -40 | 27 | 125 | C |
| reference REF |  | 50 |  | MHz |
| multiplier N, even | 10 |  | 20 |  |
| output CLK_SER, N x REF | 0.5 |  | 1 | GHz |

Every figure below is given at three corners of process, supply and temperature. A row that names temperature or supply ends is judged at both ends of each, at the corner's process.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.14 V | 125 C | wcs |
| fast | ff | 1.26 V | -40 C | bcs |

## Pins

The analog top is the subcircuit robgear in `circuits/robgear.spice`. Its ports are:

| pin | direction | function |
|---|---|---|
| VDD | supply | supply, 1.2 V typical |
| VSS | supply | ground |
| REF | in | reference clock, also the logic's clk_ref |
| CLK_SER | out | serializer clock at N times REF, after the corrector and the clock buffer |
| B0..B4 | in | ring band from the logic's band, B4 the MSB, higher is faster |
| M0..M3 | in | divider modulus from the logic's m, N = 2M |
| RSTB | in | dividers run while high, restarted by the logic on a REF edge |
| HOLD | in | PFD held in reset, VCTRL and C1 tied to VHOLD |
| CLR | in | empties the indicator's capacitor |
| FRC, FRCV | in | forced gear, FRC = 1 forces GEAR = FRCV (1 = wide) |
| FB | out | divided ring clock, to the logic's band search |
| ACQ | out | the indicator's own decision, ahead of the force multiplexer |
| GEAR | out | gear after the force multiplexer, 1 = wide |
| LO, HI | out | VCTRL below VWLO, above VWHI (the window comparators) |
| VCTRL | out | the ring's control voltage, for observation; any load adds to the filter's C2 |
| VA | out | the indicator's capacitor, for observation |

The logic (`rtl/robgear_logic.sv`, module robgear_logic) is wired to the analog top by clk_ref (REF), fb (FB), acq (ACQ), gear (GEAR), lo (LO), hi (HI), hold (HOLD), clr (CLR), frc (FRC), frcv (FRCV), band (B0..B4), m (M0..M3), rstb (RSTB). The ports that a user drives or reads are:

| port | direction | function |
|---|---|---|
| rst_n | in | asynchronous reset, active low |
| reg_addr[3:0] | in | register address |
| reg_wdata[7:0] | in | register write data |
| reg_we | in | register write, sampled on the REF rising edge |
| reg_rdata[7:0] | out | register selected by reg_addr, combinational |
| lock | out | loop locked, high exactly in the LOCKED state |
| cal_fail | out | calibration failed, high until an M or OVERRIDE write or a reset |
| reg_error | out | a refused M write, cleared by writing 1 to STATUS bit 2 |

## Registers

A write takes effect on the REF edge that samples reg_we, and a read is combinational. M accepts 5 to 10 (N = 10 to 20). Any other value sets the error bit in STATUS and leaves M, the sequence and lock alone. An accepted M write and any OVERRIDE write start a new hold and band search. Addresses not listed read 0.

| address | name | bits | access | reset | function |
|---|---|---|---|---|---|
| 0x0 | M | [3:0] m | read, write | 10 | divider modulus; an accepted write restarts at the hold and search |
| 0x1 | OVERRIDE | [4:0] band, [5] enable | read, write | 0 | forced band, no search while enabled; every write restarts |
| 0x2 | GEAR | [0] frcv, [1] frc | read, write | 0 | forced gear (frcv 1 = wide); no restart |
| 0x3 | STATUS | [0] lock, [1] cal_fail, [2] error, [3] gear, [4] acq, [5] hold | read; bit 2 cleared by writing 1 | 0x20 | gear and acq are the synchronised inputs |
| 0x4 | BAND | [4:0] band | read | 16 | band now on the ring |
| 0x5 | RELOCK | [7:0] count | read | 0 | losses of lock since reset, saturating at 255 |

## Calibration and lock

After reset the logic waits for the bias, holds the loop at VHOLD and searches for the band. Each search step restarts the dividers on a REF edge and lets FB race the reference for 16 REF cycles. A band whose 16th FB edge comes first is fast and loses its bit, so the search keeps the fastest band that is still slow at VHOLD and the loop only has to tune upward after its release. The loop then acquires, through the wide gear when the phase error after the release is large enough for the indicator, and is declared locked once ACQ has stayed low. The band never changes while the loop is locked.

| step | state | REF cycles | time | what happens |
|---|---|---|---|---|
| bias start-up | BIAS | 50 | 1 us | HOLD and CLR high, dividers stopped |
| hold | SETTLE | 10 | 0.2 us | VCTRL and C1 settle at VHOLD |
| band search | SEARCH | 95 (5 steps of 19) | 1.9 us | per step: one cycle with RSTB low, 16 with RSTB high, 2 for the flag to cross into the REF domain |
| acquisition and lock | WAIT | at least 100 | at least 2 us | lock once ACQ has been low this long with VCTRL inside the window |
| time-out | WAIT | 1000 | 20 us | one retry with the neighbouring band, then cal_fail (FAIL) |
| loss of lock | LOCKED | 50 | 1 us | VCTRL outside the window this long, or ACQ high, starts a new hold and search |

The loop is released about 3.1 us after reset (155 REF cycles) and about 2.1 us after an accepted M write. Lock then follows the acquisition and the 2 us of qualification. RELOCK counts every loss of lock.

From the M write to the last stretch within 100 ppm of the new target, an N step takes at worst 4.58 us at tt (N 10 to 20), 4.06 us at slow (N 12 to 10) and 3.76 us at fast (N 14 to 16), band search included (row lock_time, the model with the RTL in the loop, N from 10 to 20 and back and then through every N by one step).

## Results

The figures come from CI run of 0b8fa1a (`signoff/robgear.toml`) and CI run of 0b8fa1a (`signoff/robgear_vco.toml`, the drawn ring alone). Each cell is the worst value at that corner over the temperature and supply ends that the row names, or the range where the limit has two sides. A blank cell is a corner that the row does not judge. The source says whether a figure comes from the model, from schematics or from the extracted layout. The model's parameters are measured at the corner on the same netlists. signoff's verdict on `signoff/robgear.toml` in this run was OPEN, and `signoff/pending` lists what is open.

| parameter | row | tt | slow | fast | limit | bench, run | source |
|---|---|---|---|---|---|---|---|
| Output, lowest band at the window bottom | `osc_range_low` | 0.4482 | 0.4433 | 0.4605 | <= 0.5 GHz | osc | schematic, vco extracted |
| Output, highest band at the window top | `osc_range_high` | 1.323 | 1.16 | 1.497 | >= 1 GHz | osc | schematic, vco extracted |
| Output, highest band, drawn ring alone | `ring_range_high` | 1.322 | 1.16 | 1.495 | >= 1 GHz | ring | extracted |
| Overlap of adjacent bands | `osc_overlap` | 28.34 | 25.73 | 30.8 | >= 10 % | osc | schematic, vco extracted |
| Overlap of adjacent bands, mismatch | `osc_overlap_mismatch` | 35.79 |  |  | >= 10 % | osc, 5 mismatch samples | schematic, vco extracted |
| Bandwidth, narrow gear | `bandwidth_narrow` | 0.6468 |  |  | 0.5 to 0.7 MHz at tt | model | model (schematic, vco extracted) |
| Bandwidth, wide gear | `bandwidth_wide` | 2.572 |  |  | 2 to 2.8 MHz at tt | model | model (schematic, vco extracted) |
| Bandwidth, largest | `bandwidth_max` | 2.911 | 2.951 | 2.955 | <= 5 MHz | model | model (schematic, vco extracted) |
| Phase margin, least | `phase_margin` | 55.11 | 54.41 | 54.38 | >= 50 deg | model | model (schematic, vco extracted) |
| Lock time after an N step | `lock_time` | 4.58 | 4.06 | 3.76 | <= 15 us | model | model (schematic, vco extracted) |
| Gear changes in an acquisition | `gear_steady` | 2 | 2 | 2 | <= 2 | model | model (schematic, vco extracted) |
| Indicator threshold, UP-or-DN duty | `lsi_threshold` | 5.281 | 5.445 | 5.139 | 3 to 7.5 % | lsi | schematic |
| Indicator, narrow to wide | `lsi_attack` | 0.1333 | 0.1321 | 0.126 | <= 0.3 us | lsi | schematic |
| Indicator, wide to narrow | `lsi_decay` | 0.7536 | 0.618 | 0.7238 | <= 3 us | lsi | schematic |
| Phase step when the gear returns narrow | `gear_disturbance` | 29.89 | 22.03 | 32.65 | <= 50 ps (stretch) | model | model (schematic, vco extracted) |
| Integrated jitter, narrow gear | `jitter` | 6.979 | 9.508 | 5.945 | <= 12 ps | model | model (schematic, vco extracted) |
| Reference spur, narrow gear | `reference_spur` | -94.44 | -86.21 | -80.48 | <= -35 dBc | pump | schematic, vco extracted |
| Static phase error | `static_phase_error` | 22.35 | 43.84 | 25.89 | <= 200 ps | loop, settling | schematic, vco extracted |
| Frequency error in lock | `loop_lock` | 0.08547 | 1.396 | 0.003547 | <= 100 ppm | loop, settling | schematic, vco extracted |
| CLK_SER duty cycle | `dcc_duty` | 50.05 to 50.14 | 50.23 to 50.24 | 49.82 to 49.88 | 48 to 52 % | dcc | schematic |
| CLK_SER duty cycle, mismatch | `dcc_duty_mismatch` | 49.69 to 50.44 |  |  | 48 to 52 % | dcc, 10 mismatch samples | schematic |
| Supply power | `power` | 5.821 |  |  | <= 18 mW at tt | loop, locked | schematic, vco extracted |

The loop bench has three runs. The settling run has the PFD, pumps, filter, indicator, window comparators and bias on transistors around a behavioural ring and dividers fitted to the transistor ring at that corner. The gear run is the same deck released from VHOLD with a phase error in the narrow gear. The locked runs are 10 reference cycles of the whole transistor deck started in lock.

## Jitter

The jitter figure integrates the output's phase noise from 10 kHz to 25 MHz at 1 GHz (N = 20) in the narrow gear. Each source reaches the output through its own closed-loop transfer, under the corner's own loop (the pumps, filter and Kvco measured at that corner). After calibration the band never steps in lock, so drift may leave VCTRL anywhere in the window, and the figure is the worst of the lock point and just inside both window ends. It is an estimate. ngspice has no periodic noise analysis, so the ring's noise comes from .noise at the bias points of its cycle weighted by the ring's impulse sensitivity function, and the other sources from .noise and the thermal noise of the filter's resistor.

It counts the ring's own devices (white and flicker), the ring's bias and fine path, the bias block, the main pump (on for the PFD's least pulse each period) and the filter's zero resistor. It leaves out the output path (ring buffer, corrector and clock buffer), the PFD and the dividers, which `doc/model.md` estimates once outside the benches and finds small against the total. The reference's own phase noise is the user's. The loop passes it to the output within its bandwidth, 26 dB up at N = 20, and the jitter figure assumes a clean reference.

Each source's jitter in ps rms and its share of the total squared, at the worst place in the window (model bench, CI run of 0b8fa1a):

| source | tt | slow | fast |
|---|---|---|---|
| ring devices, white | 3.43 (24 %) | 4.15 (19 %) | 3.14 (28 %) |
| ring devices, flicker | 4.79 (47 %) | 7.73 (66 %) | 3.66 (38 %) |
| ring's bias path | 2.62 (14 %) | 2.55 (7.2 %) | 2.47 (17 %) |
| ring's fine path | 1.39 (4.0 %) | 1.46 (2.4 %) | 1.40 (5.5 %) |
| bias block | 0.46 (0.4 %) | 0.59 (0.4 %) | 0.36 (0.4 %) |
| main pump | 0.69 (1.0 %) | 0.72 (0.6 %) | 0.56 (0.9 %) |
| filter's zero resistor | 2.12 (9.2 %) | 1.99 (4.4 %) | 1.90 (10 %) |
| total, rss | 6.98 | 9.51 | 5.94 |
| place in the window (VCTRL) | low, 0.397 V | high, 0.744 V | low, 0.416 V |

## Temperature span of one calibration

The band is chosen at calibration and does not change while the loop stays locked. As the temperature moves, the ring's frequency on that band moves, and the loop follows with VCTRL. The model bench measures the N = 20 band at both ends of the temperature range at the corner's process and supply, takes the lock VCTRL as a straight line between them, and gives the temperatures to which a calibration at 27 C keeps VCTRL inside the window. Past them the window comparators flag VCTRL, the logic drops lock and runs a new hold and search, and CLK_SER is off frequency until the loop locks again. Calibrating again (an M write of the same M) at a time that suits the link avoids that.

The spans hold at the supply of the calibration. The lock VCTRL moves with the supply as well, and a supply move within the operating range can take it out of the window, with the same loss of lock and new search, so calibrate once the supply has settled.

By corner (model bench, CI run of 0b8fa1a):

| corner | window | lock VCTRL | calibration at 27 C holds |
|---|---|---|---|
| tt | 0.397 to 0.784 V | 0.429 V at -40 C, 0.462 V at 27 C, 0.375 V at 125 C | -40 to 100 C |
| slow | 0.378 to 0.744 V | 0.677 V at -40 C, 0.507 V at 125 C | -40 to 125 C |
| fast | 0.416 to 0.823 V | 0.614 V at -40 C, 0.631 V at 125 C | -40 to 125 C |

A span that ends at -40 or 125 C holds to that end of the temperature range, the last temperature measured.

## Power and area

The loop bench meters each block's supply in its locked runs at tt (the whole deck on transistors with the vco extracted, N = 20, 10 reference cycles while CLK_SER runs at the output frequency), from CI run of 0b8fa1a. The table gives the run that draws more.

| block | power (mW) | by cell (mW) |
|---|---|---|
| ring, its buffer and the bias | 4.87 | bias 0.429, vco 4.310, vco_buf 0.125 |
| PFD, pumps, filter, indicator and window comparators | 0.16 | pfd 0.035, cp_main 0.055, cp_wide 0.028, lf -0.000, lsi 0.026, vwin 0.013 |
| dividers | 0.17 | div2_tspc 0.070, div5to10 0.103 |
| corrector and clock buffer | 0.63 | dcc 0.131, clkbuf 0.495 |
| total | 5.82 |  |

Area by block:

| block | area | source |
|---|---|---|
| ring (vco) | 230909 um2 (0.231 mm2) | layout, CI run of 0b8fa1a |
| logic | 9105 um2 (0.009 mm2) | OpenROAD flow, CI run of 0b8fa1a |
| bias, pfd, cp_main, cp_wide, lf, lsi, vwin, vco_buf, div2_tspc, div5to10, dcc, clkbuf | not measured in this run | schematics, not drawn |

## Plots

The plots are committed with the documents, and each one's make target draws it again.

Tuning curves of every band over the control window at tt (`make osc`):

![tuning_curves_tt](tuning_curves_tt.png)

The loop released from VHOLD with a phase error at tt, through the wide gear and back (`make loop`):

![lock_transient_tt](lock_transient_tt.png)

Closed-loop phase noise by source at the slow corner, from the committed parameters (`make phase-noise`):

![phase_noise_slow](phase_noise_slow.png)

The drawn ring (`make layout-png`):

![vco_layout](vco_layout.png)

The logic through the OpenROAD flow (`make flow`):

![logic_layout](logic_layout.png)
