# Record helpers for the post scripts, sourced by each of them

namespace eval wave {
    variable pi [expr {acos(-1.0)}]
}

# Files and columns

proc wave::resolve {name} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""
            && [file pathtype $name] eq "relative"} {
        return [file join $::env(SIGNOFF_DIR) $name]
    }
    return $name
}

proc wave::number {text where} {
    # Plain decimal only, because Tcl would also take NaN, Inf, hex and octal.
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "$where: not a number: \"$text\""
    }
    scan $text %g value
    if {abs($value) > 1e300} {
        error "$where: out of range: \"$text\""
    }
    return $value
}

# The resolved path of a record and its lines
proc wave::lines {name} {
    set path [resolve $name]
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel
    return [list $path $lines]
}

# The scale is the first column, time for transient records and frequency for AC and noise ones
proc wave::read {name {scale time}} {
    set units {time s frequency Hz}
    if {![dict exists $units $scale]} {
        error "scale \"$scale\" is not time or frequency"
    }
    lassign [lines $name] path lines

    set header {}
    set rows 0
    set line_number 0
    foreach line $lines {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$header eq ""} {
            if {[string is double -strict [lindex $fields 0]]} {
                error "$path: no header line (the deck needs set wr_vecnames)"
            }
            if {[lindex $fields 0] ne $scale} {
                error "$path: first column is \"[lindex $fields 0]\", not $scale"
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "$path: repeated column names (the deck needs set wr_singlescale)"
            }
            set header $fields
            foreach field $header {
                set column($field) {}
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "$path:$line_number: [llength $fields] fields, header has [llength $header]"
        }
        foreach field $header text $fields {
            lappend column($field) [number $text "$path:$line_number"]
        }
        incr rows
    }
    if {$header eq ""} {
        error "$path: empty file"
    }
    if {$rows < 2} {
        error "$path: $rows data rows"
    }

    set previous [lindex $column($scale) 0]
    foreach value [lrange $column($scale) 1 end] {
        if {$value <= $previous} {
            error "$path: $scale not increasing at $value [dict get $units $scale]"
        }
        set previous $value
    }

    set data [dict create path $path names $header]
    foreach field $header {
        dict set data columns $field $column($field)
    }
    return $data
}

proc wave::column {data name} {
    if {![dict exists $data columns $name]} {
        error "[dict get $data path]: no column \"$name\" (has: [join [dict get $data names] {, }])"
    }
    return [dict get $data columns $name]
}

# The record up to time stop, every column cut at the same row
proc wave::until {data stop} {
    set time [column $data time]
    set last [expr {[lsearch -real -sorted -bisect $time $stop]}]
    if {$last < 1} {
        error "[dict get $data path]: stop at $stop s leaves fewer than two rows"
    }
    if {$stop > [lindex $time end]} {
        error "[dict get $data path]: stop at $stop s is past the record's end ([lindex $time end] s)"
    }
    foreach name [dict get $data names] {
        dict set data columns $name [lrange [dict get $data columns $name] 0 $last]
    }
    return $data
}

proc wave::difference {a b} {
    set result {}
    foreach x $a y $b {
        lappend result [expr {$x - $y}]
    }
    return $result
}

proc wave::average {a b} {
    set result {}
    foreach x $a y $b {
        lappend result [expr {0.5 * ($x + $y)}]
    }
    return $result
}

# Time windows

proc wave::span {time from to} {
    set first [lindex $time 0]
    set last [lindex $time end]
    if {$to <= $from} {
        error "window $from to $to s is empty"
    }
    # Allow a part per million of slack, because ngspice prints its stop time to 9 digits.
    set slack [expr {1e-6 * ($to - $from)}]
    if {$from < $first - $slack || $to > $last + $slack} {
        error "window $from to $to s is outside the record ($first to $last s)"
    }
    return [list [expr {max($from, $first)}] [expr {min($to, $last)}]]
}

# Index of the last sample at or before x
proc wave::index {time x} {
    set low 0
    set high [expr {[llength $time] - 1}]
    if {$x >= [lindex $time $high]} {
        return $high
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $time $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc wave::at {time values x} {
    set i [index $time $x]
    if {$i >= [llength $time] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $time $i]
    set t1 [lindex $time [expr {$i + 1}]]
    set y0 [lindex $values $i]
    set y1 [lindex $values [expr {$i + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}]
}

# Uniform grid from t0 on, count points, end point excluded; order 1 is linear,
# order 3 fits a cubic through the four nearest samples
proc wave::resample {time values t0 t1 count {order 1}} {
    if {$order ni {1 3}} {
        error "interpolation order $order is not 1 or 3"
    }
    set step [expr {($t1 - $t0) / double($count)}]
    set i [index $time $t0]
    set last [expr {[llength $time] - 1}]
    if {$order == 3 && $last < 3} {
        error "cubic interpolation needs four samples"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$t0 + $k * $step}]
        while {$i < $last - 1 && [lindex $time [expr {$i + 1}]] <= $x} {
            incr i
        }
        if {$order == 1} {
            set ta [lindex $time $i]
            set tb [lindex $time [expr {$i + 1}]]
            set ya [lindex $values $i]
            set yb [lindex $values [expr {$i + 1}]]
            lappend result [expr {$ya + ($yb - $ya) * ($x - $ta) / ($tb - $ta)}]
            continue
        }
        set first [expr {min(max($i - 1, 0), $last - 3)}]
        lassign [lrange $time $first [expr {$first + 3}]] ta tb tc td
        lassign [lrange $values $first [expr {$first + 3}]] ya yb yc yd
        lappend result [expr {
            $ya * ($x - $tb) * ($x - $tc) * ($x - $td) / (($ta - $tb) * ($ta - $tc) * ($ta - $td))
          + $yb * ($x - $ta) * ($x - $tc) * ($x - $td) / (($tb - $ta) * ($tb - $tc) * ($tb - $td))
          + $yc * ($x - $ta) * ($x - $tb) * ($x - $td) / (($tc - $ta) * ($tc - $tb) * ($tc - $td))
          + $yd * ($x - $ta) * ($x - $tb) * ($x - $tc) / (($td - $ta) * ($td - $tb) * ($td - $tc))}]
    }
    return $result
}

proc wave::largest_step {time t0 t1} {
    set first [index $time $t0]
    set last [expr {min([index $time $t1] + 1, [llength $time] - 1)}]
    set largest 0.0
    for {set i $first} {$i < $last} {incr i} {
        set step [expr {[lindex $time [expr {$i + 1}]] - [lindex $time $i]}]
        if {$step > $largest} {
            set largest $step
        }
    }
    return $largest
}

# Tones

# Amplitude (peak) of one tone by a single-bin DFT over t0..t1, with a
# rectangular or a Hann window
proc wave::tone {time values frequency t0 t1 {window rectangular}} {
    variable pi
    lassign [span $time $t0 $t1] t0 t1
    if {$frequency <= 0} {
        error "tone frequency $frequency Hz is not positive"
    }
    if {$window ni {rectangular hann}} {
        error "window \"$window\" is not rectangular or hann"
    }

    # The rectangular window is exact only for whole periods.
    set cycles [expr {$frequency * ($t1 - $t0)}]
    set bin [expr {round($cycles)}]
    if {$bin < 1 || abs($cycles - $bin) > 1e-3} {
        error [format "window %g to %g s holds %.4f periods of %g Hz, not a whole number" \
                $t0 $t1 $cycles $frequency]
    }
    set step [largest_step $time $t0 $t1]
    if {$step > 0.25 / $frequency} {
        error [format "time step of %g s is too coarse for a tone at %g Hz" $step $frequency]
    }

    set count [expr {max(1024, 8 * $bin, [index $time $t1] - [index $time $t0] + 1)}]
    # Linear interpolation of ngspice's uneven steps spreads error into the IM3 bins
    # (0.12 dB of IIP3 at 10 ps steps), so the tone is resampled with a cubic.
    set samples [resample $time $values $t0 $t1 $count 3]
    # A drift that is still settling leaks into every bin as 1/k through the
    # rectangular window; the Hann window turns that into 1/k^3, and it stays
    # exact for tones two or more bins apart.
    set real 0.0
    set imaginary 0.0
    set gain 0.0
    set k 0
    foreach y $samples {
        set phase [expr {2.0 * $pi * $bin * $k / $count}]
        set weight [expr {$window eq "hann" ? 0.5 - 0.5 * cos(2.0 * $pi * $k / $count) : 1.0}]
        set real [expr {$real + $weight * $y * cos($phase)}]
        set imaginary [expr {$imaginary - $weight * $y * sin($phase)}]
        set gain [expr {$gain + $weight}]
        incr k
    }
    return [expr {2.0 * hypot($real, $imaginary) / $gain}]
}

proc wave::rms_ac {time values t0 t1} {
    set mean [mean $time $values $t0 $t1]
    set squares {}
    foreach y $values {
        lappend squares [expr {($y - $mean) ** 2}]
    }
    return [expr {sqrt([mean $time $squares $t0 $t1])}]
}

# Time-domain figures

# Time average over t0..t1 by the trapezoid rule
proc wave::mean {time values t0 t1} {
    lassign [span $time $t0 $t1] t0 t1
    set x $t0
    set y [at $time $values $t0]
    set area 0.0
    set i [expr {[index $time $t0] + 1}]
    set count [llength $time]
    while {$i < $count && [lindex $time $i] < $t1} {
        set xn [lindex $time $i]
        set yn [lindex $values $i]
        set area [expr {$area + 0.5 * ($y + $yn) * ($xn - $x)}]
        set x $xn
        set y $yn
        incr i
    }
    set yn [at $time $values $t1]
    set area [expr {$area + 0.5 * ($y + $yn) * ($t1 - $x)}]
    return [expr {$area / ($t1 - $t0)}]
}

# Mean over the last fraction of the record from t0 on
proc wave::final {time values t0 fraction} {
    set end [lindex $time end]
    return [mean $time $values [expr {$end - $fraction * ($end - $t0)}] $end]
}

proc wave::crossing {time values level direction after} {
    if {$direction ni {rise fall}} {
        error "crossing direction \"$direction\" is not rise or fall"
    }
    set count [llength $time]
    for {set i [expr {max(1, [index $time $after])}]} {$i < $count} {incr i} {
        set y0 [lindex $values [expr {$i - 1}]]
        set y1 [lindex $values $i]
        if {$direction eq "rise" ? ($y0 < $level && $y1 >= $level) : ($y0 > $level && $y1 <= $level)} {
            set t0 [lindex $time [expr {$i - 1}]]
            set t1 [lindex $time $i]
            set x [expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
            if {$x >= $after} {
                return $x
            }
        }
    }
    error "no $direction through $level after $after s"
}

# Time of the last entry into final +- band after t0; the end of the record if it never stays in
proc wave::settle {time values final band t0} {
    set first [index $time $t0]
    set last [expr {[llength $time] - 1}]
    for {set i $last} {$i >= $first} {incr i -1} {
        set y [lindex $values $i]
        if {abs($y - $final) > $band && [lindex $time $i] >= $t0} {
            break
        }
    }
    if {$i < $first || [lindex $time $i] < $t0} {
        return $t0
    }
    if {$i == $last} {
        return [lindex $time $last]
    }
    set edge [expr {$y > $final ? $final + $band : $final - $band}]
    set ta [lindex $time $i]
    set tb [lindex $time [expr {$i + 1}]]
    set yb [lindex $values [expr {$i + 1}]]
    return [expr {$ta + ($edge - $y) * ($tb - $ta) / ($yb - $y)}]
}

# Peak beyond the final value after t0, in percent of the final value
proc wave::overshoot {time values final t0 direction} {
    if {$final == 0} {
        error "final value is zero, so overshoot has no scale"
    }
    set peak $final
    foreach t $time y $values {
        if {$t < $t0} {
            continue
        }
        switch -- $direction {
            rise { set peak [expr {max($peak, $y)}] }
            fall { set peak [expr {min($peak, $y)}] }
            default { error "overshoot direction \"$direction\" is not rise or fall" }
        }
    }
    return [expr {100.0 * abs($peak - $final) / abs($final)}]
}

proc wave::extremes {time values t0 t1} {
    lassign [span $time $t0 $t1] t0 t1
    set low [at $time $values $t0]
    set high $low
    set end [at $time $values $t1]
    foreach y [list $end {*}[lrange $values [expr {[index $time $t0] + 1}] [index $time $t1]]] {
        set low [expr {min($low, $y)}]
        set high [expr {max($high, $y)}]
    }
    return [list $low $high]
}

# Operating points and phasors

# A record that ngspice's print wrote, one "name = value" a line (the deck sets numdgt)
proc wave::point {name} {
    lassign [lines $name] path lines

    set values {}
    set line_number 0
    foreach line $lines {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+) = (\S+)\s*$} $line -> key text]} {
            error "$path:$line_number: not a \"name = value\" line: \"$line\""
        }
        if {[dict exists $values $key]} {
            error "$path:$line_number: $key is given twice"
        }
        dict set values $key [number $text "$path:$line_number"]
    }
    if {[dict size $values] == 0} {
        error "$path: empty file"
    }
    return [dict create path $path values $values]
}

proc wave::value {record name} {
    if {![dict exists $record values $name]} {
        error "[dict get $record path]: no value \"$name\" (has: [join [dict keys [dict get $record values]] {, }])"
    }
    return [dict get $record values $name]
}

# One phasor {re im} from a point record, or a list of them from an AC record,
# read from the columns real(NAME) and imag(NAME)
proc wave::phasor {record name} {
    return [list [value $record real($name)] [value $record imag($name)]]
}

proc wave::phasors {data name} {
    set result {}
    foreach re [column $data real($name)] im [column $data imag($name)] {
        lappend result [list $re $im]
    }
    return $result
}

proc wave::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc wave::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc wave::degrees {a} {
    variable pi
    return [expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / $pi}]
}

# A magnitude below 1e-10 reads -200 dB, because an exact zero (a perfect
# match, say) has no finite figure.
proc wave::db {magnitude} {
    return [expr {20.0 * log10(max($magnitude, 1e-10))}]
}

# Command lines and output

# Options as a dict; spec holds each default, or "" when it must be given, and widths any option of more than one value
proc wave::options {arguments spec {widths {}}} {
    set given {}
    set positional {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match --* $word]} {
            set key [string range $word 2 end]
            if {![dict exists $spec $key]} {
                error "unknown option $word"
            }
            set width [expr {[dict exists $widths $key] ? [dict get $widths $key] : 1}]
            if {[llength $arguments] < $width} {
                error "option $word needs $width value(s)"
            }
            set value [lrange $arguments 0 [expr {$width - 1}]]
            if {$width == 1} {
                set value [lindex $value 0]
            }
            set arguments [lrange $arguments $width end]
            dict set given $key $value
        } else {
            lappend positional $word
        }
    }
    set result [dict merge $spec $given]
    dict set result {} $positional
    return $result
}

proc wave::require {options keys} {
    foreach key $keys {
        if {[dict get $options $key] eq ""} {
            error "option --$key is required"
        }
    }
}

# --window T1 T2 as two numbers
proc wave::window_option {options} {
    lassign [dict get $options window] start stop
    return [list [number $start --window] [number $stop --window]]
}

proc wave::number_option {options key} {
    set text [dict get $options $key]
    if {$text eq ""} {
        error "option --$key is required"
    }
    return [number $text "--$key"]
}

proc wave::figures {pairs} {
    set lines {}
    foreach {name value} $pairs {
        if {![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]} {
            error "figure $name is not a number: $value"
        }
        lappend lines [format "%s = %.6g" $name $value]
    }
    puts [join $lines \n]
}

proc wave::main {script body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$script: $message"
        exit 1
    }
    exit 0
}
