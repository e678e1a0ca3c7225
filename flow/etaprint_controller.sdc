# Start-up controller at 20 MHz

source /opt/signoff/sdc.tcl

create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# kit cells at the pins, as in spice/etaprint_analog.spice
set_driving_cell -lib_cell sg13g2_and2_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n ready}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {col[*]}]
set_load 0.006 [all_outputs]

# Port delays count from the clock at the registers once the tree is built.
set outside [at_mean_arrival clk]

# reset and ready
set_input_delay {*}$outside -max 10 [get_ports {rst_n ready}]
set_input_delay {*}$outside -min 0 [get_ports {rst_n ready}]

# row read, half a cycle
# The row line rises on the rising edge and col is taken on the falling edge. The start-up bench
# measured a 1.8 ns read at slow_cold, and 5 ns leaves room for its estimated wiring.
set_input_delay {*}$outside -max 5 [get_ports {col[*]}]
set_input_delay {*}$outside -min 0.35 [get_ports {col[*]}]

# The capturing edge also drops the row line and turns the precharge on, so col can move soon after
# it. The rising-edge delays leave this same-edge hold check out. The bench saw col hold 0.58 ns at
# fast_hot with a 0.2 ns controller output, and 0.35 ns credits the analog loop alone.
set_input_delay {*}$outside -clock_fall -min 0.35 -add_delay [get_ports {col[*]}]

# outputs
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
