# sar_logic at 120 MHz, fast mode
current_design sar_logic

set period 8.33
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comparator decision
# The latch fires at the falling edge and may take twice the comparator
# bench's worst decision time at ss_cold, then the SR latch. flow/run.sh
# simulates that time on the drawn preamplifier and latch and writes it, with
# its source, to the file named by DECISION_TCL. Rounded up to 10 ps. A
# decision never changes before the falling edge, which sets the hold bound.
source $::env(DECISION_TCL)
set sr_latch_ns 0.3
set decision_input_ns [expr {ceil(100.0 * ($period / 2 + 2 * $comparator_decision_ns + $sr_latch_ns)) / 100.0}]
set_input_delay -clock clk -max $decision_input_ns [get_ports decision]
set_input_delay -clock clk -min [expr {$period / 2}] [get_ports decision]

# reset, released at a falling edge as in the converter benches
set_input_delay -clock clk [expr {$period / 2}] [get_ports rst_n]

# weight write port
# The host must drive it from the falling edge, as the testbench does. Half a
# period to either rising edge then covers its logic and wiring, and the clock
# tree's latency can never turn into a hold violation.
set weight_ports [get_ports {weight_write weight_address[*] weight_data[*]}]
set_input_delay -clock clk [expr {$period / 2}] $weight_ports

# kit buf_1 cells drive every input, as in the converter benches
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {decision rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X $weight_ports

# outputs
# Every output feeds one kit buffer (buf_2, about 1.6 fF) and its wire.
# The ladder must have switched before the comparator fires at the falling
# edge. How much of the half cycle its settling needs is left to the converter
# benches, which run the controller with the routed clock-to-output as their
# d_cosim delay. The host takes word, code and word_valid at the next rising
# edge, and half a period is left for its wiring and setup too.
set_output_delay -clock clk -max [expr {$period / 2}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.005 [all_outputs]
