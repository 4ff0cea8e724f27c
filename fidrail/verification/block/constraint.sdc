# Fidrail block: ORFS's gcd constraint (designs/ihp-sg13g2/gcd/constraint.sdc) on the padded top.
# The clock enters at the clk pad (the port on the sg13g2_IOPadIn's pad pin) and reaches the gcd
# through the pad's pad -> p2c arc.  The period is 10 ns, not the gcd's 2.8 ns: every input and
# output now passes an IO cell (ns of delay at a pad's load), which the gcd's 20 % IO budget of
# 2.8 ns cannot hold; this block checks the pad ring, not the gcd's speed.
current_design gcd_padded

set clk_name core_clock
set clk_port_name clk
set clk_period 10.0
set clk_io_pct 0.2

set clk_port [get_ports $clk_port_name]

create_clock -name $clk_name -period $clk_period $clk_port

set non_clock_inputs [all_inputs -no_clocks]

set_input_delay [expr $clk_period * $clk_io_pct] -clock $clk_name $non_clock_inputs
set_output_delay [expr $clk_period * $clk_io_pct] -clock $clk_name [all_outputs]
