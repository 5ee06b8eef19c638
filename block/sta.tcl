# Time the routed gsl_block at one corner with OpenSTA: our Liberty only (the block holds no kit
# cell), the routed netlist and the extracted parasitics. Run: sta -no_init -exit block/sta.tcl
# with GSL_LIB (Liberty), GSL_RESULTS (the flow's results folder) and GSL_SDC set.
read_liberty $::env(GSL_LIB)
read_verilog $::env(GSL_RESULTS)/6_final.v
link_design gsl_block
read_sdc $::env(GSL_SDC)
read_spef $::env(GSL_RESULTS)/6_final.spef
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_check_types -max_slew -max_capacitance -violators
