current_design sequencer

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVE AND LOAD
# Inputs arrive through 50 Ohm with 100 ps edges. gated_n drives the driver's buf_8 and ready one inv_1.
set_input_transition 0.1 [get_ports {clk pg in}]
set_load 0.005 [get_ports {ready gated_n}]

# READY
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 200 [get_ports ready]
set_output_delay {*}$outside -min 0 [get_ports ready]

# ASYNCHRONOUS INPUTS
# in and pg change at any time against clk. Their zero delays only place them in the clock's domain.
set_input_delay 0 -clock clk [get_ports {in pg}]
set_output_delay 0 -clock clk [get_ports gated_n]

# The input gate is the first stage of the level shifter's delay. It is held to 0.3 ns, about twice
# its own delay at the slow corner, and has no hold requirement because no register receives gated_n.
set_max_delay -ignore_clock_latency 0.3 -from [get_ports in] -to [get_ports gated_n]
set_false_path -hold -from [get_ports in] -to [get_ports gated_n]

# pg must reach both flops well within a period. A release that misses recovery or removal at
# armed_reg settles for a whole period before ready_reg samples it, and ready_reg's D is still low then.
set_max_delay -ignore_clock_latency 5 -from [get_ports pg]
set_false_path -hold -from [get_ports pg]
