# Tone gain from a wrdata record: differential output over the input pin

source [file join [file dirname [info script]] wave.tcl]

wave::main gain {
    set options [wave::options $argv {
        pos "" neg "" in "" frequency 1.0e9 start "" stop ""
    }]
    set positional [dict get $options {}]
    if {[llength $positional] != 1} {
        error "usage: gain.tcl FILE --pos COL --neg COL --in COL --start T --stop T \[--frequency F\]"
    }
    wave::require $options {pos neg in}
    foreach key {frequency start stop} {
        set $key [wave::number_option $options $key]
    }

    set data [wave::read [lindex $positional 0]]
    set time [wave::column $data time]
    set output [wave::difference [wave::column $data [dict get $options pos]] \
            [wave::column $data [dict get $options neg]]]
    set input [wave::column $data [dict get $options in]]

    set out_amplitude [wave::tone $time $output $frequency $start $stop]
    set in_amplitude [wave::tone $time $input $frequency $start $stop]
    # A microvolt is far above ngspice's numerical floor and far below any test tone.
    if {$in_amplitude < 1e-6 || $in_amplitude <= 0.1 * [wave::rms_ac $time $input $start $stop]} {
        error [format "no input tone at %g Hz (amplitude %g V)" $frequency $in_amplitude]
    }
    wave::figures [list \
        gain_db [expr {20.0 * log10($out_amplitude / $in_amplitude)}] \
        in_amplitude_v $in_amplitude \
        out_amplitude_v $out_amplitude]
}
