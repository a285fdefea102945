# Wake-up timing and overshoot from a wrdata record

source [file join [file dirname [info script]] wave.tcl]

wave::main wake {
    set options [wave::options $argv {
        release "" stop "" icsn "" icsp "" outp "" outn "" ready "" vddd "" tag "" vcmt "" window ""
    } {window 2}]
    set positional [dict get $options {}]
    if {[llength $positional] != 1} {
        error "usage: wake.tcl FILE --release T \[--stop T\] --icsn COL --icsp COL --outp COL --outn COL\
                --ready COL --vddd V \[--tag NAME\] \[--vcmt COL --window T1 T2\]"
    }
    wave::require $options {icsn icsp outp outn ready}
    set release [wave::number_option $options release]
    set vddd [wave::number_option $options vddd]
    if {$vddd <= 0} {
        error "vddd of $vddd V is not positive"
    }
    set tag [dict get $options tag]
    if {$tag ne "" && ![regexp {^[A-Za-z0-9_]+$} $tag]} {
        error "tag \"$tag\" is not a plain word"
    }
    set vcmt [dict get $options vcmt]
    set window [dict get $options window]
    if {($vcmt eq "") != ($window eq "")} {
        error "--vcmt and --window go together"
    }

    set data [wave::read [lindex $positional 0]]
    # A record that holds more than one wake-up is judged up to --stop.
    if {[dict get $options stop] ne ""} {
        set data [wave::until $data [wave::number_option $options stop]]
    }
    set time [wave::column $data time]
    set end [lindex $time end]
    if {$release < [lindex $time 0] || $release >= $end} {
        error "release at $release s is outside the record ([lindex $time 0] to $end s)"
    }

    # Settling
    set final_fraction 0.1
    foreach side {n p} {
        set current($side) [wave::column $data [dict get $options ics$side]]
        set final($side) [wave::final $time $current($side) $release $final_fraction]
        if {$final($side) <= 0} {
            error "settled current of M_CS[string toupper $side] is $final($side) A, not positive"
        }
        set settled($side) [wave::settle $time $current($side) $final($side) \
                [expr {0.03 * $final($side)}] $release]
    }
    set common [wave::average [wave::column $data [dict get $options outp]] \
            [wave::column $data [dict get $options outn]]]
    set final(cm) [wave::final $time $common $release $final_fraction]
    set settled(cm) [wave::settle $time $common $final(cm) 0.020 $release]
    set settle [expr {max($settled(n), $settled(p), $settled(cm))}]
    puts stderr [format "wake: settled at %.3f ns (NMOS), %.3f ns (PMOS), %.3f ns (common mode) after release" \
            {*}[lmap side {n p cm} {expr {1e9 * ($settled($side) - $release)}}]]

    # Settled for the last third of the record after release, so the final value is taken well after settling
    if {$end - $release < 1.5 * ($settle - $release)} {
        error [format "record ends %.3f ns after release, shorter than 1.5 times the settling time of %.3f ns" \
                [expr {1e9 * ($end - $release)}] [expr {1e9 * ($settle - $release)}]]
    }

    set ready [wave::crossing $time [wave::column $data [dict get $options ready]] \
            [expr {0.5 * $vddd}] rise $release]

    set overshoot(n) [wave::overshoot $time $current(n) $final(n) $release rise]
    set overshoot(p) [wave::overshoot $time $current(p) $final(p) $release rise]

    set figures [list \
        wake_ns [expr {1e9 * (max($ready, $settle) - $release)}] \
        settle_ns [expr {1e9 * ($settle - $release)}] \
        ready_ns [expr {1e9 * ($ready - $release)}] \
        ready_margin_ns [expr {1e9 * ($ready - $settle)}] \
        overshoot_n_pct $overshoot(n) \
        overshoot_p_pct $overshoot(p) \
        overshoot_pct [expr {max($overshoot(n), $overshoot(p))}]]
    # VCMT's range and the lowest output level over the window
    if {$vcmt ne ""} {
        set first [wave::number [lindex $window 0] --window]
        set last [wave::number [lindex $window 1] --window]
        lassign [wave::extremes $time [wave::column $data $vcmt] $first $last] low high
        lappend figures vcmt_min_v $low vcmt_max_v $high
        set out_low [lindex [wave::extremes $time [wave::column $data [dict get $options outp]] $first $last] 0]
        set outn_low [lindex [wave::extremes $time [wave::column $data [dict get $options outn]] $first $last] 0]
        lappend figures out_low_v [expr {min($out_low, $outn_low)}]
    }

    if {$tag ne ""} {
        set figures [concat {*}[lmap {name value} $figures {list ${name}_$tag $value}]]
    }
    wave::figures $figures
}
