# kobus_slice: clocks, port budgets and the strobe-domain crossings
current_design kobus_slice

# The byte clock's rising edges coincide with the word clock's, so the two are timed together.
create_clock -name word_clk -period 8.0 [get_ports word_clk]
create_clock -name byte_clk -period 4.0 [get_ports byte_clk]

# demux clocks of the strobe domain, the odd one half a strobe period after the even one
create_clock -name even_clk -period 4.0 [get_ports even_clk]
create_clock -name odd_clk -period 4.0 -waveform {0.5 2.5} [get_ports odd_clk]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# Port budgets count from the mean clock arrival at the registers once the tree is built, because
# the controller and the analog side meet the slice's registers, not its clock pins.
source /opt/signoff/sdc.tcl
set word_clock [at_mean_arrival word_clk]
set byte_clock [at_mean_arrival byte_clk]

# controller side, a quarter of the word period outside
set word_inputs [get_ports {rst reg_address* reg_write_data* reg_write update_grant tx_data*}]
set word_outputs [get_ports {reg_read_data* trained failed window_done update_request rx_data* rx_valid
                             drive_enable* vref_code* divider_reset}]
set_input_delay {*}$word_clock -max 2.0 $word_inputs
set_input_delay {*}$word_clock -min 0.0 $word_inputs
set_output_delay {*}$word_clock -max 2.0 $word_outputs
set_output_delay {*}$word_clock -min 0.0 $word_outputs

# serialiser's first stage and the delay line's controls, a quarter of the byte period outside
set byte_outputs [get_ports {tx_bytes* delay_code* delay_even* delay_odd* delay_legs*}]
set_output_delay {*}$byte_clock -max 1.0 $byte_outputs
set_output_delay {*}$byte_clock -min 0.0 $byte_outputs

# Demux groups. rx_demux4 launches a group on the rising edge of its ck4 and the rings take it on
# the falling edge, so these ports count from the clock at the port and not from the rings. The
# delays bound the demux's clock-to-output with its load in the clock tree run of the blocks bench:
# 264.8 ps at ss and 107.5 ps at ff (kobus.rxclock by hand at each corner, schematic; design notes,
# Clock-to-output of the demux).
set_input_delay -clock even_clk -max 0.27 [get_ports even_groups*]
set_input_delay -clock even_clk -min 0.10 [get_ports even_groups*]
set_input_delay -clock odd_clk -max 0.27 [get_ports odd_groups*]
set_input_delay -clock odd_clk -min 0.10 [get_ports odd_groups*]

# strobe_active is asynchronous and goes to a two-stage synchroniser, so only its wire is bounded
set_input_delay -clock word_clk 0.0 [get_ports strobe_active]
set_max_delay -ignore_clock_latency 2.0 -from [get_ports strobe_active]
set_false_path -hold -from [get_ports strobe_active]

# The rx_gearbox rings are a FIFO. At the trained read position every entry read was written at
# least one ck4 period before the word clock reads it, and the write pointer crosses in Gray code
# to a synchroniser, so each path from a ring is bounded by that period and has no hold check.
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks {even_clk odd_clk}] -to [get_clocks word_clk]
set_false_path -hold -from [get_clocks {even_clk odd_clk}] -to [get_clocks word_clk]

# divider_reset clears the rings asynchronously while the demux clocks are held. The dividers
# restart two strobe periods or more after its release, so the release must reach every ring
# register within 2 ns.
set_max_delay -ignore_clock_latency 2.0 -from [get_clocks word_clk] -to [get_clocks {even_clk odd_clk}]
set_false_path -hold -from [get_clocks word_clk] -to [get_clocks {even_clk odd_clk}]
