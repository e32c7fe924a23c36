# Pixel counter timing constraints

# The platform reads the synthesis clock period from a line of this form
set clk_period 10.0
set io_fraction 0.2

# Count with CLK at 100 MHz
create_clock -name CLK -period $clk_period [get_ports CLK]

# Take the discriminator pulse as a clock of its own, unrelated to CLK
create_clock -name DISC -period $clk_period [get_ports DISC]
set_clock_groups -asynchronous -group [get_clocks CLK] -group [get_clocks DISC]

# Budget a fifth of the period outside the block
set data_inputs [get_ports {RESET_B NHIT[*] MASK SEL CLR_B}]
set_input_delay [expr {$clk_period * $io_fraction}] -clock CLK $data_inputs
set_output_delay [expr {$clk_period * $io_fraction}] -clock CLK [all_outputs]

# Delay COL as an input too, since it is an inout port that the block only drives
set_input_delay [expr {$clk_period * $io_fraction}] -clock CLK [get_ports {COL[*]}]
