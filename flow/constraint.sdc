# constraint.sdc  Sequencer timing constraints, ps and fF
# ==============================================================================
current_design dll_ctrl

# ---- clock ----
# clk_lgc is the reference divided by 4, so its fastest case is 1200 MHz / 4 = 300 MHz.
set clk_period 3333
create_clock -name clk -period $clk_period [get_ports clk]

# ref_lost clocks the drop-out counter. It rises a time-out of refmon after the last reference
# edge and can rise again only a full time-out after the next one, so its rises are at least
# refmon's shortest time-out apart (3 ns, the floor of the blocks bench's refmon_fire row).
set ref_lost_period 3000
create_clock -name ref_lost -period $ref_lost_period [get_ports ref_lost]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- clock crossings ----
# The count enters the clk domain through the two-register drop_sync, and the clear leaves it
# on a clk edge a time-out away from any ref_lost rise, so the two clocks are asynchronous.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks ref_lost]

# ref_lost also clears the sequence reset through hold_n, without a clock edge, and the
# release is retimed by the two registers of sequence_sync. That path is asynchronous to clk
# like the count, so it is not timed against clk either.
set_false_path -from [get_ports ref_lost] -to [get_cells sequence_sync*]

# ---- derate ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- ports ----
# Every input may change from the clock edge up to 30 % of the period after it. early, late,
# srch and ref_lost come from the analog blocks and rst_n and cfg_* from the register block,
# all of them synchronised inside. Every output must settle 30 % of the period before the next
# edge, the analog blocks' own budget.
set io_budget     [expr {0.3 * $clk_period}]
set data_inputs   [delete_from_list [all_inputs] [get_ports clk]]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_input_delay  -clock clk -max $io_budget $data_inputs
set_input_delay  -clock clk -min 0          $data_inputs
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0          [all_outputs]
set_load 4 [all_outputs]
