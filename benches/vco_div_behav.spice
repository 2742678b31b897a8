* behavioural ring oscillator and feedback divider for the loop's settling runs
* model/decks.py fills in the braces from what the same bench measured at this corner:
* the transistor ring's tuning curve ({volts}, and {freqs} divided by N), its input
* capacitance and dc input current on VCTRL, the start phase and the divider delay of
* the whole transistor deck.

.subckt vco_div_behav VDD VSS VCTRL FB
* the transistor ring's input: capacitance and the fine path's gate leakage
Cin VCTRL VSS {c_input}
Iin VCTRL VSS {i_input}

* the divided clock rises where its phase passes half a cycle
Aosc VCTRL fb_phase vco_div_behav_osc
.model vco_div_behav_osc d_osc(cntl_array=[{volts}] freq_array=[{freqs}] duty_cycle=0.5
+ init_phase={phase} rise_delay=1e-12 fall_delay=1e-12)

* divider delay
* d_osc does not apply its own delays, so a buffer carries the divider's latency less
* the half edge that the level bridge adds.
Adelay fb_phase fb_digital vco_div_behav_delay
.model vco_div_behav_delay d_buffer(rise_delay={delay} fall_delay={delay})

* The events of d_osc and the level bridge are breakpoints, so every divided edge
* gets small time steps. Edges from a smooth behavioural source would be unsafe,
* because the step that lands on a reference breakpoint is taken whole even when a
* divided edge lies inside it.
Alevel [fb_digital] [fb_ideal] vco_div_behav_level
.model vco_div_behav_level dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
* the retimed divider output's drive
Rfb fb_ideal FB 200
.ends vco_div_behav
