# ONE CORNER, ROUTED BLOCK
read_db $::env(ROUTED_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [get_clocks CNT_CLK]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef [file rootname $::env(REPORT)].spef
write_spef $spef
read_spef $spef

# SLACK AND AREA
set report [open $::env(REPORT) w]
puts $report "worst slack max [format %.4f [worst_slack -max]]"
puts $report "worst slack min [format %.4f [worst_slack -min]]"
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master getType] != "CORE_SPACER" } {
    set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
  }
}
puts $report "cell area [format %.2f $area]"
close $report

# PATHS
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -through [get_ports {qa qb}] -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_skew
report_clock_latency
check_setup -verbose
