# Worst setup and hold slack of the routed trim decoder at one corner
read_liberty $::env(CORNER_LIBRARY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_cmd_units -time ns

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay max -fields {slew cap} -digits 4
report_checks -path_delay min -fields {slew cap} -digits 4
