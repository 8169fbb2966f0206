current_design krill_ctrl

set clock_period 50.0
set port_delay [expr {0.2 * $clock_period}]

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# PORTS
# EN_REQ, ALIVE, SUPPLY_OK and the fuse strobe and word are asynchronous and land on two-flop
# synchronisers, and the reset comes from the chip's power-on reset. Each is still given a budget, so
# that no path stays untimed.
set inputs [list rst_n en_req alive supply_ok trim_load trim_code*]
set_input_delay $port_delay -clock clk [get_ports $inputs]
set_output_delay $port_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports $inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
