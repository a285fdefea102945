# Two-tone IIP3 from a wrdata record

source [file join [file dirname [info script]] wave.tcl]

proc decibels {ratio} {
    return [expr {20.0 * log10($ratio)}]
}

wave::main iip3 {
    set options [wave::options $argv {
        f1 1.0e9 f2 1.1e9 start 10e-9 stop 50e-9 pin-dbm -30 pos "" neg "" window hann
    }]
    set positional [dict get $options {}]
    set differential [expr {[dict get $options pos] ne "" || [dict get $options neg] ne ""}]
    if {$differential} {
        if {[llength $positional] != 1 || [dict get $options pos] eq "" || [dict get $options neg] eq ""} {
            error "usage: iip3.tcl FILE --pos COL --neg COL \[options\]"
        }
    } elseif {[llength $positional] != 2} {
        error "usage: iip3.tcl FILE COLUMN \[options\]"
    }
    foreach key {f1 f2 start stop pin-dbm} {
        set [string map {- _} $key] [wave::number_option $options $key]
    }
    if {$f2 <= $f1 || 2 * $f1 - $f2 <= 0} {
        error "tones must satisfy f1 < f2 < 2 f1 (f1 = $f1, f2 = $f2)"
    }
    set window [dict get $options window]
    if {$window eq "hann" && ($f2 - $f1) * ($stop - $start) < 2.0 - 1e-3} {
        error [format "tones %g Hz apart need a window of at least %g s for hann" \
                [expr {$f2 - $f1}] [expr {2.0 / ($f2 - $f1)}]]
    }

    set data [wave::read [lindex $positional 0]]
    set time [wave::column $data time]
    if {$differential} {
        set output [wave::difference [wave::column $data [dict get $options pos]] \
                [wave::column $data [dict get $options neg]]]
    } else {
        set output [wave::column $data [lindex $positional 1]]
    }

    foreach name {fund_1 fund_2 im3_low im3_high} frequency [list $f1 $f2 \
            [expr {2 * $f1 - $f2}] [expr {2 * $f2 - $f1}]] {
        set amplitude($name) [wave::tone $time $output $frequency $start $stop $window]
    }

    # Each tone of a balanced pair has an amplitude near the AC RMS, so below a tenth of it the tone is missing.
    set rms [wave::rms_ac $time $output $start $stop]
    foreach name {fund_1 fund_2} frequency [list $f1 $f2] {
        if {$amplitude($name) < 0.1 * $rms} {
            error [format "no tone at %g Hz (amplitude %g V, AC RMS %g V)" $frequency $amplitude($name) $rms]
        }
    }
    foreach name {im3_low im3_high} {
        if {$amplitude($name) <= 0} {
            error "no IM3 product at all ($name)"
        }
    }

    set low [expr {$pin_dbm + [decibels [expr {$amplitude(fund_1) / $amplitude(im3_low)}]] / 2.0}]
    set high [expr {$pin_dbm + [decibels [expr {$amplitude(fund_2) / $amplitude(im3_high)}]] / 2.0}]
    wave::figures [list \
        iip3_dbm [expr {min($low, $high)}] \
        iip3_low_dbm $low \
        iip3_high_dbm $high \
        out_fund_db [decibels [expr {0.5 * ($amplitude(fund_1) + $amplitude(fund_2))}]]]
}
