# One Liberty corner of the routed sequencer, in OpenROAD. Run by flow/timing.tcl.

proc fail {message} {
    puts stderr "corner.tcl: $message"
    exit 1
}

foreach name {SEQ_FINAL SEQ_LIBERTY SEQ_SDC} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
set odb [file join $::env(SEQ_FINAL) 6_final.odb]
set spef [file join $::env(SEQ_FINAL) 6_final.spef]
foreach file [list $odb $spef $::env(SEQ_LIBERTY) $::env(SEQ_SDC)] {
    if {![file readable $file]} {
        fail "no $file"
    }
}

# design, one corner, constraints, parasitics
read_liberty $::env(SEQ_LIBERTY)
read_db $odb
set block [ord::get_db_block]
if {$block eq "NULL"} {
    fail "$odb holds no design"
}
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $spef

# every cell on a signal net is timed
foreach instance [$block getInsts] {
    set master [[$instance getMaster] getName]
    foreach iterm [$instance getITerms] {
        set net [$iterm getNet]
        if {$net ne "NULL" && ![$net isSpecial] && [sta::find_liberty_cell $master] eq "NULL"} {
            fail "$master has no timing in $::env(SEQ_LIBERTY)"
        }
    }
}

# Unconstrained endpoints, missing delays, clockless registers and loops all fail here.
set problems [sta::check_timing_cmd 1 1 1 1 1 1 1]
if {[llength $problems] > 0} {
    foreach problem $problems {
        puts stderr "corner.tcl: [lindex $problem 0] [lrange $problem 1 end]"
    }
    fail "the constraints leave paths untimed"
}
if {![sta::recovery_removal_checks_enabled]} {
    fail "recovery and removal checks are off"
}

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach value [list $setup $hold] {
    if {abs($value) > 1e3} {
        fail "no timed path (worst slack $value ns)"
    }
}

# violations that the detailed router left, as it recorded them in the design
set drc [$block findMarkerCategory DRC]
if {$drc eq "NULL" || [$drc getSource] ne "DRT"} {
    fail "$odb holds no result of the detailed router"
}

report_checks -path_delay max -format end -group_path_count 5
report_checks -path_delay min -format end -group_path_count 5
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
puts "route_violations = [$drc getMarkerCount]"
