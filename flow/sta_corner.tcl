# ------------------------------------------------------------------------------------------
# sta_corner.tcl  slacks of the routed sequencer at one corner (openroad, one session each)
# ------------------------------------------------------------------------------------------
# Environment: SEQ_CORNER (name), SEQ_LIB (that corner's Liberty), SEQ_ODB, SEQ_SPEF,
# SEQ_SDC and SEQ_REPORT (written here). Only one corner's Liberty is loaded, as in
# sign-off; the SDC is read with the tree built, so port budgets take their reference pin
# at this corner. scripts/flow_report.py reads the report.

read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_spef $::env(SEQ_SPEF)
set ::clock_tree_built 1
source $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
sta::set_analysis_type_cmd on_chip_variation
sta::set_recovery_removal_checks_enabled 1
# loads set by the SDC reach the nets' reduced models only once the SPEF is read again
read_spef $::env(SEQ_SPEF)

proc capture {script} {
    sta::redirect_string_begin
    uplevel 1 $script
    return [sta::redirect_string_end]
}

# A driver without parasitics is allowed only where its net has no loads (the tree's dummy
# load): each one is listed with its count of loads.
set annotation [capture { report_parasitic_annotation -report_unannotated }]
foreach line [split $annotation "\n"] {
    if {![regexp {^ (\S+)$} $line -> name]} continue
    set iterm [[ord::get_db_block] findITerm $name]
    if {$iterm eq "NULL"} { error "no instance pin $name in the layout" }
    set net [$iterm getNet]
    set loads [expr {$net eq "NULL" ? 0 : [llength [$net getITerms]] - 1 + [llength [$net getBTerms]]}]
    append annotation "driver $name loads $loads\n"
}

set report [open $::env(SEQ_REPORT) w]
puts $report "corner $::env(SEQ_CORNER)"
puts $report "liberty [file tail $::env(SEQ_LIB)]"
puts $report "== units"
puts -nonewline $report [capture { report_units }]
puts $report "== annotation"
puts -nonewline $report $annotation
puts $report "== setup"
puts -nonewline $report [capture { report_checks -path_delay max -group_path_count 1 -digits 4 -fields {slew cap} }]
puts $report "== hold"
puts -nonewline $report [capture { report_checks -path_delay min -group_path_count 1 -digits 4 -fields {slew cap} }]
puts $report "== end"
close $report
