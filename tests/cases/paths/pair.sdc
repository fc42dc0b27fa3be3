# Side input, input edge and load of pair
set_case_analysis 1 [get_ports nand_a]
set_input_transition 20 [get_ports a]
set_load 10 [get_ports y]
