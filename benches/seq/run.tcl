# Runs the sequencer testbench in Icarus, or reads the log of an earlier run, and prints its two figures

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

# Simulator messages that void a run
set trouble {error|warning|fatal|sorry|assert|segmentation|abort|not found|unable|cannot|can't}

# Reads a testbench log and returns its figures as a dict, or raises an error naming the trouble
proc judge_log {text} {
    set figures {}
    set counted {failures 0 unknown_outputs 0}
    set finished 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^FAIL at } $line]} {
            dict incr counted failures
        } elseif {[regexp {^UNKNOWN at } $line]} {
            dict incr counted unknown_outputs
        } elseif {[regexp {^(failures|unknown_outputs)\s*=(.*)$} $line -> name value]} {
            set value [string trim $value]
            if {![regexp {^[0-9]+$} $value]} {
                error "line $number: $name is \"$value\", not a count"
            }
            if {[dict exists $figures $name]} {
                error "line $number: $name printed twice"
            }
            dict set figures $name [scan $value %d]
        } elseif {[regexp {^\S+:[0-9]+: \$finish called at [0-9]+ \([0-9]+[munpf]?s\)$} $line]} {
            set finished 1
        } elseif {[regexp -nocase $::trouble $line]} {
            error "line $number: $line"
        }
    }

    foreach name {failures unknown_outputs} {
        if {![dict exists $figures $name]} {
            error "no $name in the log"
        }
        if {[dict get $figures $name] != [dict get $counted $name]} {
            error "$name = [dict get $figures $name], but the log holds [dict get $counted $name] lines for it"
        }
    }
    if {!$finished} {
        error "the testbench did not reach \$finish"
    }
    return $figures
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Log lines are echoed behind a bar, so that only the judged figures read as "name = value"
proc echo {text} {
    if {[string trim $text] eq ""} {
        return
    }
    foreach line [split [string trimright $text \n] \n] {
        puts "| $line"
    }
}

# Runs a program and returns its output, which is echoed when the program fails
proc run_step {what args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        echo $output
        error "$what failed"
    }
    return $output
}

proc main {arguments} {
    set out ""
    set log ""
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set out $::env(SIGNOFF_DIR)
    }
    foreach {option value} $arguments {
        switch -- $option {
            --out { set out $value }
            --log { set log $value }
            default { error "usage: run.tcl \[--out DIR\] | --log FILE" }
        }
    }
    if {[llength $arguments] % 2} {
        error "usage: run.tcl \[--out DIR\] | --log FILE"
    }

    if {$log eq ""} {
        if {$out eq ""} {
            error "no folder to build in: give --out DIR or set SIGNOFF_DIR"
        }
        set out [file normalize $out]
        set build [file join $::root build]
        if {[string first $::root/ $out/] == 0 && [string first $build/ $out/] != 0} {
            error "$out is in the source tree; build under $build or elsewhere"
        }
        file mkdir $out

        set kit [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
                sky130A libs.ref sky130_fd_sc_hd verilog]
        set sources [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]
        foreach name {rtl/lna_seq_core.sv rtl/lna_seq.sv model/iris_lna_model.sv benches/seq/seq_tb.sv} {
            lappend sources [file join $::root $name]
        }
        foreach path $sources {
            if {![file readable $path]} {
                error "missing source $path"
            }
        }

        set program [file join $out seq_tb.vvp]
        file delete $program
        echo [run_step "iverilog" iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s seq_tb -o $program {*}$sources]

        set log [file join $out seq_tb.log]
        set channel [open $log w]
        puts -nonewline $channel [run_step "vvp" vvp -n $program]
        close $channel
    }

    set text [read_text $log]
    echo $text
    set figures [judge_log $text]
    foreach name {failures unknown_outputs} {
        puts "$name = [dict get $figures $name]"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "seq_tb: $message"
    exit 1
}
