# Worst setup and hold slack of the routed sequencer at one corner (flow/run.sh)
foreach name {TIMING_ODB TIMING_LIB TIMING_RULES TIMING_SDC TIMING_OUT TIMING_CORNER} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
set corner $::env(TIMING_CORNER)
set out $::env(TIMING_OUT)

read_db $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
write_spef $out/$corner.spef
read_spef $out/$corner.spef

# Unclocked registers, unconstrained endpoints, missing port delays and loops void the figures.
set checks $out/$corner.check
check_setup -verbose > $checks
if { [file size $checks] > 0 } {
  error "check_setup at $corner is not clean; see $checks"
}

set report $out/$corner.rpt
set fields {slew cap input_pins fanout}
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields $fields > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields $fields >> $report
report_checks -path_delay max -to [all_outputs] -format full_clock_expanded -fields $fields >> $report
report_checks -unconstrained -format full_clock_expanded >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

# Figures in ns; an unconstrained design gives no finite slack, and flow/run.sh refuses it.
set figures [open $out/$corner.txt w]
puts $figures "setup [worst_slack -max]"
puts $figures "hold [worst_slack -min]"
close $figures
