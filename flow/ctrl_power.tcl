# ROUTED DESIGN AT THE TYPICAL CORNER
set results $::env(RESULTS)
set out $::env(REPORTS)

read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $results/6_final.spef

# POWER
# The activity is that of the routed netlist in the real-number model, averaged over the run
# from the reset release.
read_vcd -scope ctrl_activity/receiver/controller $::env(VCD)
report_activity_annotation > $out/activity.rpt
report_power -digits 4 > $out/power.rpt
set figures [open $out/power.txt w]
puts $figures "power_w = [lindex [sta::design_power [sta::cmd_scene]] 3]"
close $figures
