# Timing of the routed logic with one corner's Liberty (LIBERTY, ODB, SPEF and SDC from the environment)

puts "liberty: $::env(LIBERTY)"
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

# Worst path of every group, setup and recovery, then hold and removal
report_checks -path_delay max -group_path_count 1 -digits 4
report_checks -path_delay min -group_path_count 1 -digits 4

check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
