# tile_ctrl: SPI at 50 MHz, and CSN and LOAD as clocks of their own
current_design tile_ctrl

set clk_period 20.0

create_clock -name sclk -period $clk_period [get_ports SCLK]

# CSN and LOAD are strobes that the same controller drives at most as fast as SCLK
create_clock -name csn -period $clk_period [get_ports CSN]
create_clock -name load -period $clk_period [get_ports LOAD]

# Every crossing between the three is held by the protocol, which keeps SCLK quiet around both
# CSN edges, and CSN high and SCLK quiet around LOAD.
set_clock_groups -asynchronous -group sclk -group csn -group load

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The master moves MOSI 1 to 5 ns after SCLK falls (mode 0), half a period ahead of our edge.
set_input_delay -clock sclk -clock_fall -max 5.0 [get_ports MOSI]
set_input_delay -clock sclk -clock_fall -min 1.0 [get_ports MOSI]

# RSTN is released with every clock quiet, so its paths get a bound and no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports RSTN]
set_false_path -hold -from [get_ports RSTN]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# We give the DAC words 10 ns from LOAD to settle, and 50 fF of the tile's wiring as load.
set_output_delay -clock load -max [expr {$clk_period - 10.0}] [all_outputs]
set_output_delay -clock load -min 0.0 [all_outputs]
set_load 0.05 [all_outputs]
