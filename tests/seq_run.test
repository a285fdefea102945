# Tests of the sequencer testbench runner on made-up logs

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file join $root benches seq run.tcl]
set tclsh [info nameofexecutable]

set scratch [file join /tmp seq-run-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Helpers

set finish {/work/benches/seq/seq_tb.sv:290: $finish called at 16089000 (1ps)}

proc write_log {name lines} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Exit code, stdout and stderr of the runner
proc run {args} {
    set outputs [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set code 0
    if {[catch {exec $::tclsh $::runner {*}$args > $outputs 2> $errors} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set result [list $code]
    foreach path [list $outputs $errors] {
        set channel [open $path r]
        lappend result [read $channel]
        close $channel
    }
    return $result
}

# The "name = value" lines of a run that exited 0, in order, or what went wrong
proc figures {result} {
    lassign $result code output message
    if {$code != 0} {
        return "exit $code: $message"
    }
    set printed {}
    foreach line [split [string trim $output] \n] {
        if {[string match "| *" $line]} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return "stray line: $line"
        }
        lappend printed $name $value
    }
    return $printed
}

# "fails" when the run exited non-zero, printed no figure and said why on stderr
proc fails_with {result pattern} {
    lassign $result code output message
    if {$code == 0} {
        return "exit 0, printed: $output"
    }
    if {[regexp -line {^\w+ = } $output]} {
        return "printed a figure on failure: $output"
    }
    if {![string match -nocase *$pattern* $message]} {
        return "message: $message"
    }
    return fails
}

# Known answers

test seq-run-counts {failure and unknown lines agree with the figures, printed once each} -body {
    set log [write_log counts.log [list \
        "UNKNOWN at 46.000 ns: READY is x with PD high and RST_N low" \
        "FAIL at 212.000 ns: outputs went from 0000001 to 0000101, expected csp_pd fall next" \
        "FAIL at 454.000 ns: release by RST_N: wake-up stopped after 5 of 7 steps" \
        "failures = 2" \
        "unknown_outputs = 1" \
        $finish]]
    figures [run --log $log]
} -result {failures 2 unknown_outputs 1}

test seq-run-clean {a clean log gives two zeros} -body {
    set log [write_log clean.log [list "failures = 0" "unknown_outputs = 0" $finish]]
    figures [run --log $log]
} -result {failures 0 unknown_outputs 0}

test seq-run-echo {the log is echoed behind a bar} -body {
    set log [write_log echo.log [list "FAIL at 1.000 ns: internal clock pulse of 2.000 ns" \
        "failures = 1" "unknown_outputs = 0" $finish]]
    lassign [run --log $log] code output
    regexp -line {^\| FAIL at 1.000 ns: internal clock pulse of 2.000 ns$} $output
} -result 1

# Missing and garbled input

test seq-run-missing-figure {a log without unknown_outputs fails} -body {
    set log [write_log missing.log [list "failures = 0" $finish]]
    fails_with [run --log $log] "no unknown_outputs"
} -result fails

test seq-run-garbled-figure {a count that is not a whole number fails} -body {
    set results {}
    foreach value {2x -1 1.5 {} nan} {
        set log [write_log garbled.log [list "failures = $value" "unknown_outputs = 0" $finish]]
        lappend results [fails_with [run --log $log] "not a count"]
    }
    set results
} -result {fails fails fails fails fails}

test seq-run-twice {a figure printed twice fails} -body {
    set log [write_log twice.log [list "failures = 0" "unknown_outputs = 0" "failures = 0" $finish]]
    fails_with [run --log $log] "printed twice"
} -result fails

test seq-run-count-disagrees {a count that disagrees with the failure lines fails, both ways} -body {
    set more [write_log more.log [list "FAIL at 1.000 ns: a" "failures = 2" "unknown_outputs = 0" $finish]]
    set fewer [write_log fewer.log [list "UNKNOWN at 1.000 ns: a" "UNKNOWN at 2.000 ns: b" \
        "failures = 0" "unknown_outputs = 1" $finish]]
    list [fails_with [run --log $more] "failures = 2"] [fails_with [run --log $fewer] "unknown_outputs = 1"]
} -result {fails fails}

test seq-run-no-finish {a log that stops before $finish fails} -body {
    set log [write_log cut.log [list "failures = 0" "unknown_outputs = 0"]]
    fails_with [run --log $log] "finish"
} -result fails

test seq-run-simulator-trouble {simulator errors and warnings in the log fail} -body {
    set results {}
    foreach line {
        "ERROR: benches/seq/seq_tb.sv:12: \$fatal called"
        "VVP error: out of memory"
        "WARNING: model.sv:90: \$fscanf: not enough input"
        "Segmentation fault"
    } {
        set log [write_log trouble.log [list $line "failures = 0" "unknown_outputs = 0" $finish]]
        lappend results [fails_with [run --log $log] [lindex [split $line] 0]]
    }
    set results
} -result {fails fails fails fails}

test seq-run-missing-log {a missing log fails} -body {
    fails_with [run --log [file join $::scratch none.log]] "none.log"
} -result fails

test seq-run-no-folder {a build without a folder fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set result [run]
    array set ::env $saved
    fails_with $result "no folder"
} -result fails

test seq-run-source-tree {a build folder in the source tree is refused} -body {
    fails_with [run --out [file join $root benches seq]] "source tree"
} -result fails

file delete -force $scratch
cleanupTests
