# robgear_logic: clocks, port budgets and crossings

current_design robgear_logic

# The platform hands the first clk_period of this file to ABC as its target.
set clk_period 20.0
set fb_period 4.55
set port_share 0.4

# clocks
# FB is timed at the fastest the search ever sees, the top band at VHOLD at the
# fast corner with N = 10 (about 220 MHz).
create_clock -name clk_ref -period $clk_period [get_ports clk_ref]
create_clock -name fb -period $fb_period [get_ports fb]

# The FB counter's flag reaches clk_ref through a two-flop synchroniser, and its
# clear comes from a clk_ref flop that is only released while the dividers are
# stopped, so neither crossing is timed.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks fb]

# register port and reset
# The register master and the reset source run on clk_ref, and each gets 40 % of
# the period for its clock-to-output and wiring. The block has no reset
# synchroniser of its own, so rst_n must be released on clk_ref.
set bus_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we rst_n}]
set_input_delay [expr {$clk_period * $port_share}] -clock clk_ref $bus_inputs

# analog status
# ACQ, GEAR, LO and HI come from the indicator and the window comparators with no
# phase relation to REF. Each passes a two-flop synchroniser first.
set_false_path -from [get_ports {acq gear lo hi}]

# outputs
# The analog blocks and the register master sample on clk_ref (the dividers'
# restart, the hold switches, the band and modulus lines and the read data), so
# each output keeps 40 % of the period for wiring and the receiver's setup.
# reg_rdata is a multiplexer of reg_addr, which leaves it 20 % of the period.
set_output_delay [expr {$clk_period * $port_share}] -clock clk_ref [all_outputs]
set_load 0.010 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
