# Supply currents and power averaged over a window, and the time to READY

source [file join [file dirname [info script]] wave.tcl]

wave::main supply {
    set options [wave::options $argv {
        state "" window "" vdda "" idda "" vddd "" iddd "" ready "" release ""
    } {window 2}]
    set positional [dict get $options {}]
    if {[llength $positional] != 1} {
        error "usage: supply.tcl FILE --state active|down --window T T --vdda COL --idda COL\
                --vddd COL --iddd COL \[--ready COL --release T\]"
    }
    wave::require $options {state window vdda idda vddd iddd}
    set state [dict get $options state]
    if {$state ni {active down}} {
        error "state \"$state\" is not active or down"
    }
    if {([dict get $options ready] eq "") != ([dict get $options release] eq "")} {
        error "options --ready and --release go together"
    }
    if {$state eq "down" && [dict get $options ready] ne ""} {
        error "READY is not timed in power-down"
    }
    lassign [wave::window_option $options] start stop

    set data [wave::read [lindex $positional 0]]
    set time [wave::column $data time]

    # Averages; a source's branch current is negative while it delivers.
    set power 0.0
    foreach rail {vdda vddd} current {idda iddd} {
        set voltage [wave::column $data [dict get $options $rail]]
        set values [wave::column $data [dict get $options $current]]
        set $current [wave::mean $time $values $start $stop]
        if {[set $current] >= 0} {
            error [format "the %s source sinks %g A on average: the branch current has the wrong sign" \
                    [string toupper $rail] [set $current]]
        }
        set product {}
        foreach v $voltage i $values {
            lappend product [expr {-$v * $i}]
        }
        set power [expr {$power + [wave::mean $time $product $start $stop]}]
    }

    set figures {}
    if {[dict get $options ready] ne ""} {
        set release [wave::number_option $options release]
        set ready [wave::column $data [dict get $options ready]]
        set vddd [wave::column $data [dict get $options vddd]]
        set level [expr {0.5 * [wave::mean $time $vddd $start $stop]}]
        if {[catch {wave::crossing $time $ready $level rise [lindex $time 0]} ready_s]} {
            error [format "READY never rises through %g V" $level]
        }
        if {$ready_s < $release} {
            error [format "READY rises at %g s, before the release at %g s" $ready_s $release]
        }
        lappend figures ready_s $ready_s
    }
    lappend figures idda $idda iddd $iddd
    if {$state eq "active"} {
        lappend figures \
            power_mw [expr {1e3 * $power}] \
            vdda_ma [expr {-1e3 * $idda}] \
            vddd_ua [expr {-1e6 * $iddd}]
    } else {
        lappend figures \
            pd_current_ua [expr {-1e6 * ($idda + $iddd)}] \
            pd_vdda_ua [expr {-1e6 * $idda}] \
            pd_vddd_ua [expr {-1e6 * $iddd}]
    }
    if {[dict get $options ready] ne ""} {
        lappend figures ready_ns [expr {1e9 * ($ready_s - $release)}]
    }
    wave::figures $figures
}
