# Worst slacks of the routed block at one corner, with only that corner's Liberty loaded
set corner $::env(SPODEX_CORNER)
set results $::env(RESULTS_DIR)
set reports $::env(REPORTS_DIR)

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# the constraints as the timer holds them, derates included
write_sdc -no_timestamp $reports/spodex_timing_$corner.sdc

report_checks -path_delay max -digits 4 > $reports/spodex_setup_$corner.rpt
report_checks -path_delay min -digits 4 > $reports/spodex_hold_$corner.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/spodex_drv_$corner.rpt

set figures [open $reports/spodex_timing_$corner.txt w]
puts $figures "corner $corner"
puts $figures "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $figures "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $figures "end"
close $figures

# antenna check of the final layout, which needs no Liberty
set antennas [open $reports/spodex_antennas.txt w]
puts $antennas "antenna_nets [check_antennas -report_file $reports/spodex_antennas.rpt]"
puts $antennas "end"
close $antennas
