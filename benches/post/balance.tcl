# Output offset, gain imbalance and phase error between OUTP and OUTN, and each path from RFIN
#
# The CS path's phase is that of -OUTN, so both paths read zero when ideal.

source [file join [file dirname [info script]] wave.tcl]

wave::main balance {
    set options [wave::options $argv {outp "" outn "" in ""}]
    set positional [dict get $options {}]
    if {[llength $positional] != 1} {
        error "usage: balance.tcl FILE --outp V --outn V --in V"
    }
    wave::require $options {outp outn in}

    set record [wave::point [lindex $positional 0]]
    set outp [dict get $options outp]
    set outn [dict get $options outn]
    set ratio [wave::divide [wave::phasor $record $outp] [wave::phasor $record $outn]]
    set input [wave::phasor $record [dict get $options in]]
    set cg [wave::divide [wave::phasor $record $outp] $input]
    lassign [wave::divide [wave::phasor $record $outn] $input] re im
    set cs [list [expr {-$re}] [expr {-$im}]]

    wave::figures [list \
        outn_offset_mv [expr {1e3 * ([wave::value $record $outn] - [wave::value $record $outp])}] \
        gain_imbalance_db [expr {abs([wave::db [wave::magnitude $ratio]])}] \
        phase_error_deg [expr {180.0 - abs([wave::degrees $ratio])}] \
        cg_gain_db [wave::db [wave::magnitude $cg]] \
        cs_gain_db [wave::db [wave::magnitude $cs]] \
        cg_phase_deg [wave::degrees $cg] \
        cs_phase_deg [wave::degrees $cs]]
}
