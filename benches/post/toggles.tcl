# Logic edges in a window: crossings of half of VDDD by the gated clock and the sequencer outputs

source [file join [file dirname [info script]] wave.tcl]

# Crossings of level by values in the window t0 to t1, each a change of side between samples
proc toggles {time values level t0 t1} {
    lassign [wave::span $time $t0 $t1] t0 t1
    set count 0
    set side ""
    foreach t $time y $values {
        if {$t < $t0 || $t > $t1} {
            continue
        }
        set now [expr {$y > $level}]
        if {$side ne "" && $now != $side} {
            incr count
        }
        set side $now
    }
    return $count
}

wave::main toggles {
    set options [wave::options $argv {window "" vddd "" clock "" outputs ""} {window 2}]
    set positional [dict get $options {}]
    if {[llength $positional] != 1} {
        error "usage: toggles.tcl FILE --window T T --vddd COL --clock COL --outputs 'COL ...'"
    }
    wave::require $options {window vddd clock outputs}
    lassign [wave::window_option $options] start stop

    set data [wave::read [lindex $positional 0]]
    set time [wave::column $data time]
    set level [expr {0.5 * [wave::mean $time [wave::column $data [dict get $options vddd]] $start $stop]}]
    if {$level <= 0} {
        error "VDDD averages [expr {2 * $level}] V in the window"
    }

    set clock [wave::column $data [dict get $options clock]]
    lassign [wave::extremes $time $clock $start $stop] low high
    set outputs 0
    foreach name [dict get $options outputs] {
        incr outputs [toggles $time [wave::column $data $name] $level $start $stop]
    }
    wave::figures [list gclk_toggles [toggles $time $clock $level $start $stop] \
        gclk_swing_v [expr {$high - $low}] seq_output_toggles $outputs]
}
