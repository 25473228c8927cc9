# Control logic constraints

set sclk_period 100
set ref_period 25

# Shift clock, 10 MHz
create_clock -name sclk -period $sclk_period [get_ports sclk]

# Load strobe as a second clock
# The controller raises sle at least half a period after the last sclk edge, from the
# same source, so the shift-to-shadow crossing gets a real setup and hold check.
create_clock -name sle -period $sclk_period -waveform [list [expr {$sclk_period / 2}] $sclk_period] [get_ports sle]

# Tuning reference, 40 MHz
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# Serial side and tuner run from unrelated sources
# The run request crosses through a two-flop synchroniser, and the status is read
# only once the run has ended.
set_clock_groups -asynchronous -group {sclk sle} -group {ref_clk}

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

# Comparator decision within one reference cycle of its clock
set_input_delay -clock ref_clk -max 15 [get_ports cmp]
set_input_delay -clock ref_clk -min 0 [get_ports cmp]

# Trim pins are static
set_input_delay -clock ref_clk -max 5 [get_ports {trim_in[*]}]
set_input_delay -clock ref_clk -min 0 [get_ports {trim_in[*]}]

# Code and phases to the level shifters
set_output_delay -clock ref_clk -max 10 [get_ports {code[*] tune_*}]
set_output_delay -clock ref_clk -min 0 [get_ports {code[*] tune_*}]

# Power-down is static
# It resets the tuner and stops the clock, and the tuner is idle when it falls.
set_input_delay -clock ref_clk 0 [get_ports pd]
set_false_path -from [get_ports pd]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
