# ---------------------------------------------------------------------------
# report.tcl   routed read_ctrl at one corner, in OpenSTA
# ---------------------------------------------------------------------------
set out $::env(FLOW_OUT)

# Design at one corner
foreach lib $::env(FLOW_LIB) { read_liberty $lib }
read_db      $::env(FLOW_ODB)
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Constraints and paths
check_setup -verbose > $out.check_setup
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 3 > $out.setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 3 > $out.hold.rpt

# The violation counts below crash OpenROAD unless report_check_types has
# run first in the session.
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out.drv.rpt

# Area
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller]} continue
    set cells [expr {$cells + [$master getWidth] * [$master getHeight]}]
}
lassign [ord::get_die_area]  die_x0  die_y0  die_x1  die_y1
lassign [ord::get_core_area] core_x0 core_y0 core_x1 core_y1

# Figures
set figures [open $out.figures w]
puts $figures "setup_slack_ns   [worst_slack -max]"
puts $figures "hold_slack_ns    [worst_slack -min]"
puts $figures "max_slew         [sta::max_slew_violation_count]"
puts $figures "max_capacitance  [sta::max_capacitance_violation_count]"
puts $figures "max_fanout       [sta::max_fanout_violation_count]"
puts $figures "antenna          [check_antennas -report_file $out.antenna.rpt]"
puts $figures "area_um2         [expr {($die_x1 - $die_x0) * ($die_y1 - $die_y0)}]"
puts $figures "core_area_um2    [expr {($core_x1 - $core_x0) * ($core_y1 - $core_y0)}]"
puts $figures "cell_area_um2    [expr {double($cells) / $dbu / $dbu}]"
close $figures
