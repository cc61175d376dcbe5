current_design kb_wakeup

set clk_period 50.0
create_clock -name CLK -period $clk_period [get_ports clk]

# ON-CHIP VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CLOCK GATE
# The gate is a plain latch and AND pair, so OpenSTA infers its gating check with zero
# setup and hold. The margin keeps the enable still while the clock edge ramps at the gate.
set_clock_gating_check -setup 0.1 -hold 0.1

# EN
# EN is asynchronous. Its release reaches the counter only while the gated clock is
# stopped, and the synchronizer takes it in on CLK, so no path from it is timed.
set_input_delay 0 -clock CLK [get_ports en]
set_false_path -from [get_ports en]

# OUTPUTS
set_output_delay [expr {0.2 * $clk_period}] -clock CLK [get_ports {run ready}]
