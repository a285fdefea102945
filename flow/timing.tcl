#!/usr/bin/env tclsh
# Timing and routing figures of the built sequencer: tclsh flow/timing.tcl ?FINAL_DIR?

set here [file dirname [file normalize [info script]]]
source [file join $here figures.tcl]

proc fail {message} {
    puts stderr "timing.tcl: $message"
    exit 1
}

set final [expr {$argc > 0 ? [lindex $argv 0]
    : [file join $here .. build flow results sky130hd lna_seq base]}]
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set liberty [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

# The flow repairs at these same two corners (flow/config.mk). OpenSTA cannot unload a library, so
# each corner gets its own session.
set names {setup_slack_ns hold_slack_ns route_violations}
set results {}
foreach {corner file} {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib} {
    set ::env(SEQ_FINAL) [file normalize $final]
    set ::env(SEQ_LIBERTY) [file join $liberty $file]
    set ::env(SEQ_SDC) [file join $here lna_seq.sdc]
    set failed [catch {
        exec openroad -exit -no_init -no_splash -threads 1 [file join $here corner.tcl] 2>@1
    } output]

    # The corner's own report goes to stderr, each line marked, so that its figures are not taken
    # for the bench's.
    foreach line [split $output \n] {
        puts stderr "$corner| $line"
    }
    if {$failed} {
        fail "the $corner corner did not run"
    }
    if {[catch {figures::read $output $names} values]} {
        fail "$corner corner: $values"
    }
    lappend results $values
}

puts "setup_slack_ns = [figures::worst setup_slack_ns $results -min]"
puts "hold_slack_ns = [figures::worst hold_slack_ns $results -min]"
puts "route_violations = [figures::worst route_violations $results -max]"
