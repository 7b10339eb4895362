# Digital block constraints

source /opt/signoff/sdc.tcl

# Clock
set period 976.5625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set inputs [get_ports {reset_n test osr[*] dout}]
set to_modulator [get_ports {rst tsel1 tsel0}]
set to_tester [get_ports {sdo sdo_valid done pass}]
set to_microcontroller [get_ports {data[*] drdy}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk reset_n test osr[*] dout}]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# Port budgets
# dout is valid 50 ns after the rising edge; the tester moves test and reset_n up to 100 ns after the falling edge.
# osr comes from a configuration register of the microcontroller, changed like test and reset_n.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 50.0 [get_ports dout]
set_input_delay {*}$outside -max [expr {$period / 2 + 100.0}] [get_ports {reset_n test osr[*]}]
set_input_delay {*}$outside -min 0.0 $inputs

# The modulator registers rst and tsel on the falling edge; the tester and the microcontroller sample on the rising edge.
set_output_delay {*}$outside -clock_fall -max 100.0 $to_modulator
set_output_delay {*}$outside -clock_fall -min 0.0 $to_modulator
set_output_delay {*}$outside -max [expr {0.2 * $period}] $to_tester
set_output_delay {*}$outside -min 0.0 $to_tester
set_output_delay {*}$outside -max [expr {0.2 * $period}] $to_microcontroller
set_output_delay {*}$outside -min 0.0 $to_microcontroller
