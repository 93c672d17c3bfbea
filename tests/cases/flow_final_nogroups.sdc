###############################################################################
# Created by write_sdc
###############################################################################
current_design dll_ctrl
create_clock -name clk -period 3333.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
create_clock -name ref_lost -period 3000.0000 [get_ports {ref_lost}]
set_propagated_clock [get_clocks {ref_lost}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {early}]
set_input_delay 999.9000 -clock [get_clocks {clk}] -max -add_delay [get_ports {early}]
set_load -pin_load 4.0000 [get_ports {busy}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
