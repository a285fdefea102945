#!/usr/bin/env tclsh
# The routed sequencer as kit transistors: tclsh flow/spice.tcl FINAL_DIR OUTPUT

if {$argc != 2} {
    puts stderr "usage: tclsh flow/spice.tcl FINAL_DIR OUTPUT"
    exit 2
}
set here [file dirname [file normalize [info script]]]
set ::env(SEQ_FINAL) [file normalize [lindex $argv 0]]
set ::env(SEQ_OUT) [file normalize [lindex $argv 1]]
file delete $::env(SEQ_OUT)
if {[catch {
    exec openroad -exit -no_init -no_splash -threads 1 [file join $here routed_spice.tcl] >@ stdout 2>@ stderr
} message] || ![file exists $::env(SEQ_OUT)]} {
    puts stderr "spice.tcl: no netlist written: $message"
    file delete $::env(SEQ_OUT)
    exit 1
}
