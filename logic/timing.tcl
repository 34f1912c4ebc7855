# The synthesised netlist has no buffer tree, so the reset synchroniser drives every flip-flop's
# reset pin alone, and its recovery is left to the flow.
set sta_recovery_removal_checks_enabled 0

read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design reimon_logic
read_sdc [file join [file dirname [info script]] reimon_logic.sdc]

report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
