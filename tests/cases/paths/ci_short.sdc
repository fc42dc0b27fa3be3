# Side inputs, input edge and load of ci_short
set_case_analysis 1 [get_ports nand_a]
set_case_analysis 0 [get_ports aoi_a1]
set_case_analysis 0 [get_ports aoi_a2]
set_case_analysis 1 [get_ports aoi_b2]
set_case_analysis 0 [get_ports xor_b]
set_input_transition 80 [get_ports a]
set_load 10 [get_ports y]
