current_design hold_ctrl

# the phases: 100 ns, each high 48 ns, 2 ns gaps between them
set clk_period 100
create_clock -name phi1 -period $clk_period -waveform {0 48} [get_ports phi1]
create_clock -name phi2 -period $clk_period -waveform {50 98} [get_ports phi2]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
# once the tree is built (the flow's post-CTS hook sets this), its delays count
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% on-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the phase generator and the request source drive like a 4x buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# hold_req and rst_n change at any time; a delay of 0 marks them as inputs of the phases they are sampled on
set_input_delay 0 -clock phi1 [get_ports hold_req]
set_input_delay 0 -clock phi2 [get_ports rst_n]
# hold_req is asynchronous: its first stage is the synchroniser register request
set_false_path -from [get_ports hold_req] -to [get_pins {request$_DFF_PN0_/D}]
# rst_n is asynchronous: it asserts through the reset pin of ready at once, and ready releases on phi2
set_false_path -from [get_ports rst_n] -through [get_pins {ready$_DFF_PN0_/RESET_B}]

# freeze and held drive the stage's switch drivers: 10 fF each, settled 10 ns after the phi2 edge
set_load 0.010 [all_outputs]
set_output_delay -max 10 -clock phi2 [all_outputs]
set_output_delay -min 0 -clock phi2 [all_outputs]
