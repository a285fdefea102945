# Output common-mode error, averaged over a window of a transient record

source [file join [file dirname [info script]] wave.tcl]

wave::main cm {
    set options [wave::options $argv {outp "" outn "" vcmt "" window ""} {window 2}]
    set positional [dict get $options {}]
    if {[llength $positional] != 1} {
        error "usage: cm.tcl FILE --outp COL --outn COL --vcmt COL --window T T"
    }
    wave::require $options {outp outn vcmt window}
    lassign [wave::window_option $options] start stop

    set data [wave::read [lindex $positional 0]]
    set time [wave::column $data time]
    set vcmt [wave::column $data [dict get $options vcmt]]
    foreach side {outp outn} {
        set error {}
        foreach y [wave::column $data [dict get $options $side]] target $vcmt {
            lappend error [expr {abs($y - $target)}]
        }
        set ${side}_error [wave::mean $time $error $start $stop]
    }

    wave::figures [list \
        outp_error $outp_error \
        outn_error $outn_error \
        cm_error_mv [expr {1e3 * max($outp_error, $outn_error)}]]
}
