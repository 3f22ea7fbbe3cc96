# ROUTED DESIGN AT THE SLOW AND FAST CORNERS
set results $::env(RESULTS)
set out $::env(REPORTS)
set stdcell_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

define_corners slow fast
read_liberty -corner slow $stdcell_lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $stdcell_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(SDC)
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}

# WORST SLACK
# The setup figure includes the recovery and max_delay checks and the hold figure the removal
# checks, because the timer ranks every check of one side together.
set figures [open $out/timing.txt w]
foreach corner {slow fast} {
  puts $figures "setup_slack_${corner}_ns = [sta::worst_slack -max -scene $corner]"
  puts $figures "hold_slack_${corner}_ns = [sta::worst_slack -min -scene $corner]"
  report_checks -path_delay max -scenes $corner -group_path_count 5 -digits 3 > $out/setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -group_path_count 5 -digits 3 > $out/hold_$corner.rpt
}
close $figures
check_setup -verbose -unconstrained_endpoints > $out/check_setup.rpt
