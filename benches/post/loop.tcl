# Loop gain, unity-gain frequency, phase and gain margins from an AC record of T(f)

source [file join [file dirname [info script]] wave.tcl]

wave::main loop {
    set options [wave::options $argv {re "" im "" return "" drive "" prefix ""}]
    set positional [dict get $options {}]
    if {[llength $positional] != 1} {
        error "usage: loop.tcl FILE (--re COL --im COL | --return V --drive V) \[--prefix WORD\]"
    }
    # A bench that judges two loops names each one's figures WORD_pm_deg and so on.
    set prefix [dict get $options prefix]
    if {$prefix ne "" && ![regexp {^[a-z][a-z0-9]*(_[a-z0-9]+)*$} $prefix]} {
        error "prefix \"$prefix\" is not a lower-case word such as active or charge"
    }
    set ratio [expr {[dict get $options return] ne "" || [dict get $options drive] ne ""}]
    foreach key [expr {$ratio ? {return drive} : {re im}}] {
        if {[dict get $options $key] eq ""} {
            error "option --$key is required"
        }
    }
    if {$ratio && ([dict get $options re] ne "" || [dict get $options im] ne "")} {
        error "give --re and --im, or --return and --drive"
    }

    set data [wave::read [lindex $positional 0] frequency]

    # The return ratio T = -v(return) / v(drive), from the phasors of both sides of the break
    if {$ratio} {
        set returned [wave::phasors $data [dict get $options return]]
        set driven [wave::phasors $data [dict get $options drive]]
        set re_values {}
        set im_values {}
        foreach a $returned b $driven {
            lassign [wave::divide $a $b] re im
            lappend re_values [expr {-$re}]
            lappend im_values [expr {-$im}]
        }
        dict set data columns t_re $re_values
        dict set data columns t_im $im_values
        dict set options re t_re
        dict set options im t_im
    }
    set frequencies [wave::column $data frequency]
    if {[lindex $frequencies 0] <= 0} {
        error "first frequency [lindex $frequencies 0] Hz is not positive"
    }
    set log_frequency [lmap f $frequencies {expr {log10($f)}}]

    # Magnitude and unwrapped phase
    set log_magnitude {}
    set phase {}
    set previous ""
    foreach re [wave::column $data [dict get $options re]] im [wave::column $data [dict get $options im]] {
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "return ratio is zero at [lindex $frequencies [llength $phase]] Hz"
        }
        lappend log_magnitude [expr {log10($magnitude)}]
        set angle [expr {atan2($im, $re) * 180.0 / $wave::pi}]
        if {$previous ne ""} {
            set angle [expr {$angle - 360.0 * round(($angle - $previous) / 360.0)}]
        }
        lappend phase $angle
        set previous $angle
    }

    set first_phase [lindex $phase 0]
    if {abs($first_phase) > 90.0} {
        error [format "phase at %g Hz is %.1f degrees, not within 90 of 0: the sign of the loop is wrong" \
                [lindex $frequencies 0] $first_phase]
    }
    set dc_gain_db [expr {20.0 * [lindex $log_magnitude 0]}]
    if {$dc_gain_db < 0} {
        error [format "|T| is below 1 at the first point (%.3f dB at %g Hz)" $dc_gain_db [lindex $frequencies 0]]
    }

    # Unity-gain crossing
    set start [lindex $log_frequency 0]
    if {[catch {wave::crossing $log_frequency $log_magnitude 0.0 fall $start} crossing]} {
        error [format "|T| never falls through 1 up to %g Hz" [lindex $frequencies end]]
    }
    set pm_deg [expr {180.0 + [wave::at $log_frequency $phase $crossing]}]
    # A phase that rose before the crossing means swapped or wrong columns, not a margin.
    if {$pm_deg > 180.0} {
        error [format "phase margin of %.1f degrees is above 180; the record is not a loop that lags" $pm_deg]
    }
    set figures [list pm_deg $pm_deg ugf_hz [expr {10.0 ** $crossing}] dc_gain_db $dc_gain_db]

    # Gain margin
    if {[catch {wave::crossing $log_frequency $phase -180.0 fall $crossing} inversion]} {
        puts stderr [format "loop: phase stays above -180 degrees up to %g Hz, so there is no gain margin" \
                [lindex $frequencies end]]
    } else {
        lappend figures gain_margin_db [expr {-20.0 * [wave::at $log_frequency $log_magnitude $inversion]}]
    }

    if {$prefix ne ""} {
        set named {}
        foreach {name value} $figures {
            lappend named ${prefix}_$name $value
        }
        set figures $named
    }
    wave::figures $figures
}
