read_liberty {@LIBERTY@}
read_verilog {@NETLIST@}
link_design @TOP@

# CONSTRAINTS
create_clock -name virtual -period @PERIOD@
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition @SLEW@ [all_inputs]
set_load @LOAD@ [all_outputs]

# LONGEST PATH
report_checks -path_delay max -format full -fields {slew cap input_pins} -digits 6
