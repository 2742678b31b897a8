* behavioural ring oscillator and feedback dividers for the loop's settling runs
* Filled in by benches/loop.py from the tuning curve that it measured on the
* transistor ring at the same corner: {volts} and {freqs} hold VCTRL and the ring's
* frequency divided by N.

.subckt vco_div_behav VDD VSS VCTRL FB
* the divided clock rises where its phase passes half a cycle; {phase} sets the start
Aosc VCTRL fb_digital vco_div_behav_osc
.model vco_div_behav_osc d_osc(cntl_array=[{volts}] freq_array=[{freqs}] duty_cycle=0.5
+ init_phase={phase} rise_delay=1e-12 fall_delay=1e-12)
* XSPICE delays default to 1 ns, so every delay here is set
Adac [fb_digital] [fb_ideal] vco_div_behav_level
.model vco_div_behav_level dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
* the retimed divider output's drive
Rfb fb_ideal FB 200
.ends vco_div_behav
