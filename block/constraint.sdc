current_design bl_block

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

set_input_delay [expr {$clk_period * 0.2}] -clock clk [get_ports {rst_n en din restore}]
set_output_delay [expr {$clk_period * 0.2}] -clock clk [get_ports {count[*] sout}]

# ISO, SLEEP and SAVE come from the always-on controller, not from this clock
set_false_path -from [get_ports {ISO SLEEP SAVE}]
