# Output offset, gain imbalance and phase error between OUTP and OUTN

source [file join [file dirname [info script]] wave.tcl]

wave::main balance {
    set options [wave::options $argv {outp "" outn ""}]
    set positional [dict get $options {}]
    if {[llength $positional] != 1} {
        error "usage: balance.tcl FILE --outp V --outn V"
    }
    wave::require $options {outp outn}

    set record [wave::point [lindex $positional 0]]
    set outp [dict get $options outp]
    set outn [dict get $options outn]
    set ratio [wave::divide [wave::phasor $record $outp] [wave::phasor $record $outn]]

    wave::figures [list \
        outn_offset_mv [expr {1e3 * ([wave::value $record $outn] - [wave::value $record $outp])}] \
        gain_imbalance_db [expr {abs([wave::db [wave::magnitude $ratio]])}] \
        phase_error_deg [expr {180.0 - abs([wave::degrees $ratio])}]]
}
