current_design milan_seq

set clk_period 1000000.0
set io_fraction 0.2
set io_delay [expr {$clk_period * $io_fraction}]

# CLOCK
# 1 kHz, in ns.
create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
# en is asynchronous. The delay below keeps its clear and release timed as
# recovery and removal checks, while the two-stage synchroniser covers an
# arbitrary arrival.
set_input_delay $io_delay -clock clk [get_ports en]
set_output_delay $io_delay -clock clk [get_ports {en_a hold_cm_n hold_dm_n ready}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk en}]
set_load 0.01 [get_ports {en_a hold_cm_n hold_dm_n ready}]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
