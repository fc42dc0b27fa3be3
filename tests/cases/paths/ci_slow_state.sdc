# Side inputs, input edge and load of ci_slow_state
set_case_analysis 1 [get_ports nand_b]
set_case_analysis 1 [get_ports aoi_a2]
set_case_analysis 0 [get_ports aoi_b1]
set_case_analysis 1 [get_ports aoi_b2]
set_case_analysis 0 [get_ports xor_b]
set_input_transition 20 [get_ports a]
set_load 10 [get_ports y]
