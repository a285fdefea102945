# Spot noise figure and noise shares from a wrdata noise record

source [file join [file dirname [info script]] wave.tcl]

set boltzmann 1.380649e-23

wave::main nf {
    set options [wave::options $argv {frequency "" source "" rs ""}]
    set positional [dict get $options {}]
    if {[llength $positional] != 1} {
        error "usage: nf.tcl FILE --frequency F --source COL --rs R"
    }
    set source [dict get $options source]
    if {$source eq ""} {
        error "option --source is required"
    }
    if {![string match n_* $source]} {
        error "source column \"$source\" is not a contributor (n_*) column"
    }
    set frequency [wave::number_option $options frequency]
    set rs [wave::number_option $options rs]
    if {$frequency <= 0 || $rs <= 0} {
        error "frequency ($frequency Hz) and source resistance ($rs ohm) must be positive"
    }

    set data [wave::read [lindex $positional 0] frequency]
    set frequencies [wave::column $data frequency]
    set row -1
    set index 0
    foreach value $frequencies {
        if {abs($value - $frequency) <= 1e-9 * $frequency} {
            set row $index
            break
        }
        incr index
    }
    if {$row < 0} {
        error [format "no row at %g Hz (record holds %g to %g Hz)" $frequency \
                [lindex $frequencies 0] [lindex $frequencies end]]
    }
    foreach name {onoise_spectrum inoise_spectrum} {
        set $name [lindex [wave::column $data $name] $row]
        if {[set $name] < 0} {
            error "$name is negative ([set $name])"
        }
    }
    if {$inoise_spectrum == 0 || $onoise_spectrum == 0} {
        error "noise density is zero at $frequency Hz, so the gain is unknown"
    }

    set source_density [lindex [wave::column $data $source] $row]

    # Contributors
    set contributors {}
    foreach name [dict get $data names] {
        if {[string match n_* $name] && $name ne $source} {
            set label [string range $name 2 end]
            if {![regexp {^[A-Za-z0-9_]+$} $label] || $label in {source rest}} {
                error "contributor column \"$name\" does not give a figure name of its own"
            }
            lappend contributors $label [lindex [wave::column $data $name] $row]
        }
    }

    # ngspice runs the bench's source at the corner temperature, while the noise figure is
    # defined against 290 K, so the source term is rebuilt from --rs and the record's gain.
    set gain2 [expr {($onoise_spectrum / $inoise_spectrum) ** 2}]
    set source290 [expr {4.0 * $boltzmann * 290.0 * $rs * $gain2}]
    set added [expr {$onoise_spectrum ** 2 - $source_density ** 2}]
    if {$added < 0} {
        error [format "added noise is negative (%g V^2/Hz): %s is larger than the whole output noise" \
                $added $source]
    }
    set total [expr {$source290 + $added}]

    set figures [list nf_db [expr {10.0 * log10($total / $source290)}] share_source [expr {$source290 / $total}]]
    set sum [expr {$source290 / $total}]
    foreach {label density} $contributors {
        set share [expr {$density ** 2 / $total}]
        lappend figures share_$label $share
        set sum [expr {$sum + $share}]
    }
    if {$sum > 1.0 + 1e-6} {
        error [format "shares sum to %.6f, above 1: the contributors hold more than the added noise" $sum]
    }
    lappend figures share_rest [expr {1.0 - $sum}]
    wave::figures $figures
}
