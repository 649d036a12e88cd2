set sta_cond_default_arcs_enabled $cond_default_arcs
create_clock -name virtual -period 10
set_input_delay -clock virtual 0 [all_inputs]
set_input_transition $input_slew [all_inputs]
set_output_delay -clock virtual 0 [all_outputs]
set_load $output_load [all_outputs]
