# gustrel_logic on clk100

# Clock from the data demux, clk200 / 2
set clock_period 10.0
create_clock -name clk100 -period $clock_period [get_ports clk_i]
set_clock_uncertainty 0.1 [get_clocks clk100]

# Sign-off derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Demux words
# dout and eout are launched on clk200's falling edge and hold still for 2.5 ns
# on either side of every clk100 edge. The gearbox takes one half word on the
# falling edge and the other on the rising edge, so both edges launch data.
set demux_ports [get_ports {dout_i[*] eout_i[*]}]
set_input_delay -clock clk100 -max 2.5 $demux_ports
set_input_delay -clock clk100 -min 2.5 $demux_ports
set_input_delay -clock clk100 -clock_fall -max 2.5 -add_delay $demux_ports
set_input_delay -clock clk100 -clock_fall -min 2.5 -add_delay $demux_ports

# Register bus from the host on clk100
set host_inputs [get_ports {reg_addr_i[*] reg_wdata_i[*] reg_write_i}]
set_input_delay -clock clk100 [expr 0.2 * $clock_period] $host_inputs

# Outputs
# The interpolator retimes pi_code on its own clock, and the other outputs go to
# the host or to static controls, so a fifth of the period serves them all.
set_output_delay -clock clk100 [expr 0.2 * $clock_period] [all_outputs]

# The reset is released through the logic's own synchroniser
set_false_path -from [get_ports rst_ni]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
