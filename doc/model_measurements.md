# Block measurements for the model

The model takes every block figure from transistor runs at the corner that signoff
sets, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. `measure.measure_blocks` runs
seven decks side by side (the Simulator keeps ngspice to three at once) and returns
the pieces of the params dict below. The decks are built in `model/block_decks.py`.
Each block sits with its real neighbours: the bias block feeds every current input,
and logic inputs come from sources behind 1 kOhm and 20 fF, as in the loop bench.

## What is measured

| key | run | how |
|---|---|---|
| pump.main_up_a, main_dn_a | block_pump | DC sweep of a held VCTRL from 0 V to the corner's VDD in 24 equal steps, main pump behind its own 0 V meter, GEAR narrow |
| pump.wide_up_a, wide_dn_a | block_pump | the same with GEAR wide, read at the wide pump's own meter |
| pump.noise_a2_hz, flicker_a2 | block_pump | .noise of the main pump's current (a CCVS on its meter) with UP and DN on at 0.6 V |
| pfd.min_pulse_s | block_pfd | REF and FB with the same edges through the receivers and the PFD loaded by both pumps and the indicator, giving the mean of UP's and DN's third pulse |
| lsi.v_high, v_low | block_lsi | DC sweeps of VA (held through 1 mOhm) up and down, ACQ at half supply |
| lsi.ca_f | block_lsi | AC at VA, 1 MHz, 0.6 V |
| lsi.charge_a, leak_a, v_clamp | block_lsi | transient: CLR, UP held on for 200 ns, then released until ACQ falls |
| vhold_v | block_taps | operating point of the bias block with the filter's hold switches on VHOLD |
| window_v | block_taps | DC sweeps of VCTRL up and down into vwin, at the edge where LO or HI is asserted |
| filter.r_ohm, c1_f, c2_f | block_filter | AC at VCTRL at 150 kHz, narrow gear, of lf with the bias block, cp_main and cp_wide (UP and DN low), vwin and the ring on band 16, all at 0.6 V |
| filter.r_wide_ohm | block_filter | the same at 600 kHz, wide gear |
| filter.ring_input_f | block_ring_input | AC at VCTRL of the ring alone with its bias, band 16, 0.6 V, 150 kHz; the gear step and the loop bench's behavioural ring carry it |
| filter.ring_input_a | block_ring_input | the dc current that the same ring draws from VCTRL at its operating point (the fine path's gate leakage, 52.5 pA at tt); the loop bench's behavioural ring draws it |
| filter.gear_step_v | block_ring_input, block_gear_step | lf on a free VCTRL at 0.6 V with both pumps off, vwin and the ring's input capacitance (AC of the ring alone at 150 kHz, block_ring_input) on it, while the indicator's drivers, forced, take GEAR from wide to narrow, read 1 ns after the GEAR edge |
| divider.first_cycles | block_divider | div2_tspc and div5to10 fed at each N's target through an inverter, RSTB released at 16 evenly spread phases of the input cycle at N = 10 and 20 and 2 opposite ones at the other N, input cycles from RSTB to the first FB edge. The loop bench runs 2 phases at N = 10 and 20 only, for its search |
| noise.* | vco_noise | the vco_noise deck on the judged netlist, its files read through the vco_noise bench's own functions |

Pump currents are magnitudes in their own direction. A current of more than 10 nA the
wrong way fails the run, and a smaller one past compliance is floored at zero.

The pump noise is fitted as S(f) = noise_a2_hz + flicker_a2 / f through the spectrum
at 1 kHz and 1 MHz. At tt the fit stays within about 1 % of the .noise spectrum from
1 kHz to 10 MHz.

The filter solve uses the current into VCTRL and V(n1) for 1 V at VCTRL. The series
branch carries j w C1 V(n1), so the real part of the current gives C1, the rest of its
imaginary part gives C2, and (1 - V(n1)) over the series current gives R. A solve whose
resistance has an imaginary part above 5 % of its real part fails, as does a C1 that
differs by more than 5 % between the two gears.

## The indicator's figures

The plant integrates (charge - leak) / C_A while UP or DN is high and leak / C_A
otherwise, so the currents are set from the slopes that the transient shows on the
capacitance from the AC run. The rising slope is fitted from 0.1 V to V_H - 50 mV, and
the falling slope from V_L + 50 mV to 50 mV under V_H. At tt the leak from the slope
(0.526 uA) equals the leak that the DC sweep reads at 0.6 V.

The clamp keeps sinking current for several nanoseconds after UP falls (longer at
125 C), so VA drops quickly from its held level before the leak ramp takes over. We
therefore give v_clamp as the leak ramp extrapolated back to the UP edge. With that
level the plant's decay from the clamp to V_L takes as long as the transistor run's.
The level held under the full 10 uA is printed in the run's provenance line (1.074 V
at tt).

V_H and V_L come from DC sweeps, so they are static thresholds. The Schmitt trigger
decides late on a fast ramp: in the transient ACQ rose at VA = 0.94 V at tt (18 V/us),
76 mV above the static V_H, which is about 4 ns of delay. The plant does not model it.

## Results

From `make model-params` on the work tree of this issue's commit, with signoff's
corner headers: the drawn ring extracted and every other block's schematic.
Currents at VCTRL = 0.6 V.

| figure | tt | slow | fast |
|---|---|---|---|
| main pump UP / DN (uA) | 5.941 / 5.990 | 5.603 / 5.667 | 6.382 / 6.431 |
| wide pump UP / DN (uA) | 89.24 / 89.99 | 84.12 / 85.15 | 95.80 / 96.56 |
| pump noise, white (A^2/Hz) | 3.80e-24 | 3.94e-24 | 3.65e-24 |
| pump noise, flicker (A^2) | 4.06e-19 | 3.12e-19 | 4.72e-19 |
| PFD least pulse (ps) | 187.3 | 257.7 | 134.6 |
| C_A (pF) | 0.544 | 0.593 | 0.495 |
| charge / leak (uA) | 10.29 / 0.526 | 11.20 / 0.585 | 10.31 / 0.516 |
| V_H / V_L / clamp (V) | 0.8645 / 0.3505 / 0.948 | 0.8145 / 0.3415 / 0.837 | 0.9215 / 0.3665 / 1.035 |
| VHOLD (V) | 0.4500 | 0.4305 | 0.4699 |
| window, LO / HI (V) | 0.3973 / 0.7742 | 0.3778 / 0.7352 | 0.4163 / 0.8132 |
| R / R wide (kOhm) | 37.99 / 9.42 | 42.58 / 10.72 | 33.91 / 8.28 |
| C1 / C2 with the VCTRL loads (pF) | 28.04 / 1.473 | 30.86 / 1.583 | 25.24 / 1.368 |
| gear step (mV) | +1.99 | +1.73 | +2.25 |
| first FB edge at N = 10, over the phases (input cycles after RSTB) | 9.74 to 10.67 | 9.80 to 10.74 | 9.69 to 10.63 |
| first FB edge at N = 20, over the phases (input cycles after RSTB) | 19.97 to 20.91 | 20.10 to 21.04 | 19.88 to 20.82 |

## CPU time

User plus system seconds of each ngspice process, from the same runs.

| run | tt | slow | fast |
|---|---|---|---|
| block_divider | 174.5 | 159.3 | 183.2 |
| block_filter | 1.6 | 1.2 | 1.3 |
| block_gear_step | 5.5 | 5.9 | 5.2 |
| block_lsi | 6.7 | 5.4 | 7.5 |
| block_pfd | 8.4 | 7.7 | 7.8 |
| block_pump | 1.3 | 1.2 | 1.3 |
| block_ring_input | 0.5 | 0.3 | 0.6 |
| block_taps | 1.5 | 1.7 | 1.7 |
| vco_noise | 169.7 | 122.8 | 212.1 |
| total | 370 | 305 | 421 |

The loop bench runs them without the ring noise (`noise=False`) and with its divider
run cut to N = 10 and 20 at two phases; doc/ci_runtime.rst gives its CPU time.
