# ----------------------------------------------------------------------------
# timing.tcl    worst slack and area of the routed logic
# ----------------------------------------------------------------------------

# OpenROAD session for one corner, run by scripts/flow.tcl. Only that
# corner's Liberty is read, because with two corners in one session the
# generated clock's latency mixes them.

set results $::env(NEESO_RESULTS)
set report  $::env(NEESO_REPORT)

read_db      [file join $results 6_final.odb]
read_liberty $::env(NEESO_LIBERTY)
read_spef    [file join $results 6_final.spef]
set ::clock_tree_built 1
read_sdc     $::env(NEESO_SDC)

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

set handle [open $report w]
puts $handle "Corner $::env(NEESO_CORNER)"
close $handle

report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report

# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

set block  [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set square [expr {double($micron) * $micron}]

set cells 0
set fillers 0
set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE_SPACER"} {
        incr fillers
        continue
    }
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $square}]
}

set handle [open $report a]
puts $handle [format "Die area %.1f um^2" [expr {[[$block getDieArea] area] / $square}]]
puts $handle [format "Core area %.1f um^2" [expr {[[$block getCoreArea] area] / $square}]]
puts $handle [format "Cell area %.1f um^2" $cell_area]
puts $handle "Cells $cells"
puts $handle "Fillers $fillers"
close $handle

# ----------------------------------------------------------------------------
# Worst paths
# ----------------------------------------------------------------------------

report_checks -path_delay max -digits 3 -format full_clock_expanded >> $report
report_checks -path_delay min -digits 3 -format full_clock_expanded >> $report
