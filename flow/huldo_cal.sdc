# HULDO calibration logic: 2 MHz from the bench clock, sky130hd on VIN

create_clock -name clk -period 500 [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every input comes through a kit buffer, and every output drives one or two kit inputs on VIN
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays count from the registers' mean clock arrival once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator's latch decides within 250 ns of the strobe (CLK AND cmp_en, first half of the
# cycle), as its decision row holds, and cmp is sampled at the next rising edge. It cannot change
# before the strobe's own edge, since its fastest decision (about 0.4 ns at ff_hot) follows the and2.
set_input_delay {*}$outside -max 250 [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]

# en is asynchronous and only reaches the reset pins. Its release is resolved by the two-stage
# synchroniser, and every other register holds its reset value until enable_sync rises at least a
# cycle later, so the release needs a bound of one period and no removal check.
set_input_delay {*}$outside 0 [get_ports en]
set_max_delay -ignore_clock_latency -from [get_ports en] 500
set_false_path -hold -from [get_ports en]

# The outputs drive kit buffers on VIN into the analog blocks, which sample nothing: 10 ns covers
# the buffer and its wire at ss, 1.6 V. cmp_en leaves on the falling edge, so this also keeps the
# strobe gate's enable settled before CLK rises.
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# cmp_en must not move before CLK has fallen at the strobe gate. Counting from the registers'
# falling edge is pessimistic, because CLK reaches the gate ahead of the logic's clock tree.
set_output_delay {*}$outside -clock_fall -min 0 -add_delay [get_ports cmp_en]
