# Gain, S11 and the split between the outputs from an AC record of the RF fixture

source [file join [file dirname [info script]] wave.tcl]

# 0.4 GHz gives 04g, 2 GHz gives 2g
proc label {frequency} {
    return [string map {. ""} [format %g [expr {$frequency / 1e9}]]]g
}

wave::main ac {
    set options [wave::options $argv {
        outp "" outn "" in "" board "" source "" band "" spot ""
    } {band 2}]
    set positional [dict get $options {}]
    if {[llength $positional] != 1} {
        error "usage: ac.tcl FILE --outp V --outn V --in V --board V --source V --band F F --spot F"
    }
    wave::require $options {outp outn in board source band}
    lassign [dict get $options band] low high
    set low [wave::number $low --band]
    set high [wave::number $high --band]
    set spot [wave::number_option $options spot]

    set data [wave::read [lindex $positional 0] frequency]
    set frequencies [wave::column $data frequency]
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$low <= 0 || $high <= $low} {
        error "band $low to $high Hz is empty"
    }
    foreach frequency [list $low $high $spot] {
        if {$frequency < $first || $frequency > $last} {
            error [format "%g Hz is outside the record (%g to %g Hz)" $frequency $first $last]
        }
    }
    if {[label $spot] in [list [label $low] [label $high]]} {
        error "--spot $spot Hz gives the same figure names as a band edge"
    }
    foreach key {outp outn in board source} {
        set $key [wave::phasors $data [dict get $options $key]]
    }

    # Responses at each frequency
    set gain {}
    set s11 {}
    set gain_p {}
    set gain_n {}
    set phase {}
    foreach f $frequencies p $outp n $outn i $in b $board s $source {
        foreach {name value} [list input $i source $s "negative output" $n] {
            if {[wave::magnitude $value] == 0} {
                error "no $name voltage at $f Hz"
            }
        }
        set difference [list [expr {[lindex $p 0] - [lindex $n 0]}] [expr {[lindex $p 1] - [lindex $n 1]}]]
        lappend gain [wave::db [wave::magnitude [wave::divide $difference $i]]]
        # The source runs through 50 ohm and v(source) is its open-circuit
        # voltage, so the reflection is 2 v(board)/v(source) - 1.
        lassign [wave::divide $b $s] re im
        lappend s11 [wave::db [expr {hypot(2.0 * $re - 1.0, 2.0 * $im)}]]
        lappend gain_p [wave::db [wave::magnitude [wave::divide $p $i]]]
        lappend gain_n [wave::db [wave::magnitude [wave::divide $n $i]]]
        set angle [wave::degrees [wave::divide $p $n]]
        if {[llength $phase]} {
            set previous [lindex $phase end]
            set angle [expr {$angle - 360.0 * round(($angle - $previous) / 360.0)}]
        }
        lappend phase $angle
    }

    # Worst over the band, edges included
    set gain_min [lindex [wave::extremes $frequencies $gain $low $high] 0]
    set s11_max [lindex [wave::extremes $frequencies $s11 $low $high] 1]

    # The phase is unwrapped from the first frequency of the record on.
    set spot_label [label $spot]
    wave::figures [list \
        gain_min_db $gain_min \
        s11_max_db $s11_max \
        gain_[label $low]_db [wave::at $frequencies $gain $low] \
        gain_${spot_label}_db [wave::at $frequencies $gain $spot] \
        gain_[label $high]_db [wave::at $frequencies $gain $high] \
        gain_p_${spot_label}_db [wave::at $frequencies $gain_p $spot] \
        gain_n_${spot_label}_db [wave::at $frequencies $gain_n $spot] \
        phase_pn_${spot_label}_deg [wave::at $frequencies $phase $spot]]
}
