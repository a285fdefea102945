# Runs every tests/*.test and closes with a count; failures not in tests/known_misses fail the run

set here [file dirname [file normalize [info script]]]
set tclsh [info nameofexecutable]

set known {}
set listing [file join $here known_misses]
if {[file exists $listing]} {
    set channel [open $listing r]
    foreach line [split [read $channel] \n] {
        set name [string trim $line]
        if {$name ne "" && ![string match #* $name]} {
            lappend known $name
        }
    }
    close $channel
}

set passed 0
set failed {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set script [file tail $file]

    # Each file runs in its own tclsh, so a crash is counted against that file alone.
    set crashed [catch {exec $tclsh $file -verbose ps 2>@1} output]
    puts $output

    set names(pass) {}
    set names(fail) {}
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            lappend names(pass) $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED} $line -> name]} {
            lappend names(fail) $name
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            lappend names(fail) $name
        }
    }

    # The summary must agree with the names, or the file did not run to its end.
    set summary [regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total pass skip fail]
    if {$crashed || !$summary || $pass != [llength $names(pass)]
            || $skip + $fail != [llength $names(fail)] || $total != $pass + $skip + $fail} {
        lappend names(fail) $script
    }

    incr passed [llength $names(pass)]
    lappend failed {*}$names(fail)
}

if {$passed + [llength $failed] == 0} {
    lappend failed "no tests found in $here"
}

set unexpected 0
foreach name $failed {
    if {$name in $known} {
        puts "known miss: $name"
    } else {
        incr unexpected
    }
}
puts "measure: $passed passed, [llength $failed] failed"
exit [expr {$unexpected > 0}]
