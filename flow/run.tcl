#!/usr/bin/env tclsh
# lna_seq through the stock flow on sky130hd: tclsh flow/run.tcl ?WORK_HOME?

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build flow]}]]

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}

# abc hangs with a long TMPDIR and no terminal
set ::env(TMPDIR) /tmp

# a clean run each time, since the stock flow keeps its steps' results
foreach folder {results logs reports objects} {
    file delete -force [file join $work $folder]
}
file mkdir $work
set log [file join $work flow.log]
set final [file join $work results sky130hd lna_seq base]

set started [clock seconds]
if {[catch {
    exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work NUM_CORES=2 finish > $log 2>@1
} message]} {
    catch {exec tail -n 40 $log} tail
    puts stderr $tail
    file delete [file join $final 6_final.odb]
    fail "the flow failed ($message), see $log"
}

foreach name {6_final.odb 6_final.v 6_final.spef 6_final.gds} {
    if {![file exists [file join $final $name]]} {
        file delete [file join $final 6_final.odb]
        fail "the flow left no $name"
    }
}
puts "run.tcl: flow finished in [expr {[clock seconds] - $started}] s, log in $log"
