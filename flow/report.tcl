# ---------------------------------------------------------------------------
# report.tcl   Violations and slack of the routed sequencer
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------

if {![info exists ::env(PDK_ROOT)]} {
    error "report.tcl: PDK_ROOT is not set"
}

set results  build/flow/results/ihp-sg13g2/ib_seq/base
set reports  build/flow/reports/ihp-sg13g2/ib_seq/base
set odb      $results/6_final.odb
set spef     $results/6_final.spef
set sdc      flow/ib_seq.sdc
set kit_lib  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

set corner_libs [dict create \
    slow $kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    fast $kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib]

foreach input [concat [list $odb $spef $sdc] [dict values $corner_libs]] {
    if {![file readable $input]} {
        error "report.tcl: cannot read $input"
    }
}

# ---------------------------------------------------------------------------
# Load
# ---------------------------------------------------------------------------

define_corners {*}[dict keys $corner_libs]
dict for {corner lib} $corner_libs {
    read_liberty -corner $corner $lib
}

read_db $odb
read_sdc $sdc
set_propagated_clock [all_clocks]

# OpenRCX has one set of rules, so both corners take the same parasitics.
foreach corner [dict keys $corner_libs] {
    read_spef -corner $corner $spef
}

# ---------------------------------------------------------------------------
# Routing and antenna checks
# ---------------------------------------------------------------------------

set drc_report $reports/final_drc.rpt
set drc_marker final_drc
file delete -force $drc_report

# The router leaves its own DRC markers in the database, so the check
# writes under a name of its own that must not exist before it runs.
set block [ord::get_db_block]
if {[$block findMarkerCategory $drc_marker] ne "NULL"} {
    error "report.tcl: $odb already holds markers named $drc_marker"
}
drt::check_drc -output_file $drc_report -marker_name $drc_marker

# The checker writes nothing when the layout is clean, so the count comes
# from its markers, and the file only has to agree.
set category [$block findMarkerCategory $drc_marker]
if {$category eq "NULL"} {
    error "report.tcl: check_drc left no $drc_marker markers"
}
set drc_count [$category getMarkerCount]
set drc_lines 0
if {[file exists $drc_report]} {
    set handle [open $drc_report r]
    foreach line [split [read $handle] "\n"] {
        if {[string match "violation type:*" [string trim $line]]} {
            incr drc_lines
        }
    }
    close $handle
}
if {$drc_lines != $drc_count} {
    error "report.tcl: $drc_count DRC markers but $drc_lines violations in $drc_report"
}

set antenna_count [check_antennas -report_file $reports/final_antenna.rpt]
if {![string is integer -strict $antenna_count]} {
    error "report.tcl: check_antennas returned '$antenna_count'"
}

# ---------------------------------------------------------------------------
# Timing
# ---------------------------------------------------------------------------

# A register off the gated clock or an endpoint without a constraint would
# leave its slack out of the worst figures instead of failing them.
# multiple clocks, no clock, unconstrained endpoints, loops, generated clocks
set timing_errors [sta::check_timing_cmd 0 0 1 1 1 1 1]
foreach timing_error $timing_errors {
    set message [lindex $timing_error 0]
    set objects [lrange $timing_error 1 end]
    puts $message
    puts "  $objects"
    error "report.tcl: timing set-up check failed: $message $objects"
}

report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input} -digits 3 > $reports/final_setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap input} -digits 3 > $reports/final_hold.rpt

set setup_slack [sta::worst_slack -max]
set hold_slack  [sta::worst_slack -min]

foreach {name value} [list setup $setup_slack hold $hold_slack] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
        error "report.tcl: no constrained $name path (worst slack '$value')"
    }
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

puts [format "drc_violations = %d"     $drc_count]
puts [format "antenna_violations = %d" $antenna_count]
puts [format "setup_slack_ns = %.3f"   $setup_slack]
puts [format "hold_slack_ns = %.3f"    $hold_slack]
