# Overshoot and settling of a step response

source [file join [file dirname [info script]] wave.tcl]

wave::main step {
    set options [wave::options $argv {signal "" step "" before ""}]
    set positional [dict get $options {}]
    if {[llength $positional] != 1 || [dict get $options signal] eq ""} {
        error "usage: step.tcl FILE --signal COL --step T --before T"
    }
    set step [wave::number_option $options step]
    set before [wave::number_option $options before]
    if {$before <= 0} {
        error "--before of $before s is not positive"
    }

    set data [wave::read [lindex $positional 0]]
    set time [wave::column $data time]
    set values [wave::column $data [dict get $options signal]]
    if {$step - $before < [lindex $time 0] || $step >= [lindex $time end]} {
        error "step at $step s with $before s before it is outside the record"
    }

    # Levels before and after
    set initial [wave::mean $time $values [expr {$step - $before}] $step]
    set final [wave::final $time $values $step 0.1]
    set delta [expr {$final - $initial}]
    if {abs($delta) <= 1e-6 * abs($initial)} {
        error "the signal does not move, so the step has no size"
    }

    # Peak past the final level
    set beyond 0.0
    foreach t $time y $values {
        if {$t >= $step} {
            set beyond [expr {max($beyond, ($y - $final) * ($delta > 0 ? 1 : -1))}]
        }
    }

    # Settled within 5% of the step for the last third of the record
    set settled [wave::settle $time $values $final [expr {0.05 * abs($delta)}] $step]
    set end [lindex $time end]
    if {$end - $step < 1.5 * ($settled - $step)} {
        error [format "record ends %.3f ns after the step, shorter than 1.5 times the settling time of %.3f ns" \
                [expr {1e9 * ($end - $step)}] [expr {1e9 * ($settled - $step)}]]
    }

    wave::figures [list \
        step_overshoot_pct [expr {100.0 * $beyond / abs($delta)}] \
        step_settle_ns [expr {1e9 * ($settled - $step)}] \
        step_delta_mv [expr {1e3 * $delta}]]
}
