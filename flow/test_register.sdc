# Test register constraints

set period 100

# Shift clock, 10 MHz
create_clock -name sclk -period $period [get_ports sclk]

# Load strobe as a second clock
# The controller raises sle at least half a period after the last sclk edge, from the
# same source, so the shift-to-shadow crossing gets a real setup and hold check.
create_clock -name sle -period $period -waveform [list [expr {$period / 2}] $period] [get_ports sle]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Serial data changes on the falling edge of sclk
set_input_delay -clock sclk -clock_fall -max 10 [get_ports sdi]
set_input_delay -clock sclk -clock_fall -min 0 [get_ports sdi]

# Reset released at least 5 ns after a rising edge of sclk
set_input_delay -clock sclk -max 10 [get_ports rst_n]
set_input_delay -clock sclk -min 5 [get_ports rst_n]

# Serial out read by the controller at the next rising edge
set_output_delay -clock sclk -max 20 [get_ports sdo]
set_output_delay -clock sclk -min 0 [get_ports sdo]

# Selection to the level shifters
set_output_delay -clock sle -max 20 [get_ports {sel[*]}]
set_output_delay -clock sle -min 0 [get_ports {sel[*]}]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
