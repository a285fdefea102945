# Tests of the post scripts in benches/post on synthetic records

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set post [file join $root benches post]
set tclsh [info nameofexecutable]
set pi [expr {acos(-1.0)}]
source [file join $post wave.tcl]

set scratch [file join /tmp measure-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Helpers

proc write_record {name header rows} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel [join $header " "]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9e $value}] " "]
    }
    close $channel
    return $path
}

# Steps of 3 to 7 ps, so the record is not on a uniform grid
proc tone_times {stop} {
    set times {}
    set t 0.0
    for {set k 0} {$t < $stop} {incr k} {
        lappend times $t
        set t [expr {$t + 5e-12 * (1.0 + 0.4 * sin(0.7 * $k))}]
    }
    lappend times $stop
    return $times
}

proc two_tone {name amplitudes args} {
    set settings [dict merge {f1 1.0e9 f2 1.1e9 stop 50e-9 differential 0} $args]
    dict with settings {}
    lassign $amplitudes a1 a2 alow ahigh
    set rows {}
    foreach t [tone_times $stop] {
        set signal [expr {0.02 + $a1 * cos(2 * $::pi * $f1 * $t + 0.3) + $a2 * cos(2 * $::pi * $f2 * $t - 1.0)
                + $alow * cos(2 * $::pi * (2 * $f1 - $f2) * $t + 2.0) + $ahigh * sin(2 * $::pi * (2 * $f2 - $f1) * $t)
                + 0.01 * cos(2 * $::pi * 3 * $f1 * $t)}]
        if {$differential} {
            # A common-mode tone at f1 shows a wrong sign or a missing half of the pair.
            set common [expr {0.9 + 0.05 * cos(2 * $::pi * $f1 * $t)}]
            lappend rows [list $t [expr {$common + 0.5 * $signal}] [expr {$common - 0.5 * $signal}]]
        } else {
            lappend rows [list $t $signal]
        }
    }
    if {$differential} {
        return [write_record $name {time v(outp) v(outn)} $rows]
    }
    return [write_record $name {time v(outp)-v(outn)} $rows]
}

# Currents ramp for 10 ns to (1 + overshoot) times final and decay with tau;
# "plain" rises as 1 - exp(-x/tau) with no overshoot. Times in ns.
proc current_at {shape final x} {
    if {$x < 0} {
        return 0.0
    }
    lassign $shape kind tau overshoot
    if {$kind eq "plain"} {
        return [expr {$final * (1.0 - exp(-$x / $tau))}]
    }
    if {$x < 10.0} {
        return [expr {$final * (1.0 + $overshoot) * $x / 10.0}]
    }
    return [expr {$final * (1.0 + $overshoot * exp(-($x - 10.0) / $tau))}]
}

proc expected_settle {shape} {
    lassign $shape kind tau overshoot
    if {$kind eq "plain"} {
        return [expr {$tau * log(1.0 / 0.03)}]
    }
    return [expr {10.0 + $tau * log($overshoot / 0.03)}]
}

# Piecewise-linear value through points {t y t y ...}, flat outside
proc pwl {points x} {
    set previous_t [lindex $points 0]
    set previous_y [lindex $points 1]
    if {$x <= $previous_t} {
        return $previous_y
    }
    foreach {t y} [lrange $points 2 end] {
        if {$x <= $t} {
            return [expr {$previous_y + ($y - $previous_y) * ($x - $previous_t) / ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_y $y
    }
    return $previous_y
}

# Release at 20 ns; the output common mode falls from 1.8 V to 1.2 V with tau_cm,
# and a slower differential part keeps either output alone out of band for longer.
proc wake_record {name args} {
    set settings [dict merge {
        stop 500.0 nmos {overshoot 20.0 0.08} pmos {overshoot 30.0 0.05} tau_cm 30.0 ready 150.0 vddd 1.8
    } $args]
    dict with settings {}
    set release 20.0
    set vcmt_points [list $release 1.25 [expr {$release + 30}] 1.10 [expr {$release + 60}] 1.20]
    set ready_points [list 5.0 0.0 5.5 $vddd 8.0 $vddd 8.5 0.0 \
            [expr {$release + $ready}] 0.0 [expr {$release + $ready + 1.0}] $vddd]
    set rows {}
    set count [expr {round($stop / 0.1)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {0.1 * $k}]
        set x [expr {$t - $release}]
        if {$x < 0} {
            set common 1.8
            set differential 0.0
        } else {
            set common [expr {1.2 + 0.6 * exp(-$x / $tau_cm)}]
            set differential [expr {0.05 * exp(-$x / 60.0)}]
        }
        lappend rows [list [expr {$t * 1e-9}] \
            [current_at $nmos 3.0e-3 $x] [current_at $pmos 2.9e-3 $x] \
            [expr {$common + $differential}] [expr {$common - $differential}] \
            [pwl $ready_points $t] [pwl $vcmt_points $t]]
    }
    return [write_record $name {time i(vcsn) i(vcsp) v(outp) v(outn) v(ready) v(vcmt)} $rows]
}

proc wake_arguments {path args} {
    return [list $path --release 20e-9 --icsn i(vcsn) --icsp i(vcsp) --outp v(outp) --outn v(outn) \
            --ready v(ready) --vddd 1.8 {*}$args]
}

# Runs a post script; returns exit code, stdout and stderr
proc run {script args} {
    set outputs [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set code 0
    if {[catch {exec $::tclsh [file join $::post $script] {*}$args > $outputs 2> $errors} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    set result [list $code]
    foreach path [list $outputs $errors] {
        set channel [open $path r]
        lappend result [read $channel]
        close $channel
    }
    return $result
}

# "ok" when the run printed exactly the expected figures, each within tolerance
proc figures_match {result expected tolerance} {
    lassign $result code output message
    if {$code != 0} {
        return "exit $code: $message"
    }
    set printed {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            return "not a figure line: $line"
        }
        dict set printed $name $value
    }
    if {[lsort [dict keys $printed]] ne [lsort [dict keys $expected]]} {
        return "printed [dict keys $printed]"
    }
    foreach {name value} $expected {
        if {abs([dict get $printed $name] - $value) > $tolerance} {
            return "$name = [dict get $printed $name], expected $value"
        }
    }
    return ok
}

# "fails" when the run exited non-zero, printed no figure and said why on stderr
proc fails_with {result pattern} {
    lassign $result code output message
    if {$code == 0} {
        return "exit 0, printed: $output"
    }
    if {[string trim $output] ne ""} {
        return "printed on failure: $output"
    }
    if {![string match -nocase *$pattern* $message]} {
        return "message: $message"
    }
    return fails
}

proc dbm {pin ratio} {
    return [expr {$pin + 10.0 * log10($ratio)}]
}

# Records shared by several tests

set upper_worse [two_tone upper_worse.txt {0.1 0.08 2e-4 5e-4}]
set lower_worse [two_tone lower_worse.txt {0.1 0.08 8e-4 1e-4}]
set pair [two_tone pair.txt {0.1 0.08 2e-4 5e-4} differential 1]
set short_tone [two_tone short_tone.txt {0.1 0.08 2e-4 5e-4} stop 45e-9]
set wake_late [wake_record wake_late.txt]
set wake_early [wake_record wake_early.txt ready 60.0]
set wake_pmos [wake_record wake_pmos.txt nmos {plain 10.0} pmos {overshoot 40.0 0.09} tau_cm 5.0 ready 100.0]

# Library

test wave-number-plain {decimal and exponent forms are read} -body {
    list [wave::number 1.5 x] [wave::number -2e-3 x] [wave::number +.25E+1 x]
} -result {1.5 -0.002 2.5}

test wave-number-rejects {nan, inf, hex, octal and junk are refused} -body {
    lmap text {nan -Inf 0x10 1.2.3 1e "" 3,5 1e400} {catch {wave::number $text x}}
} -result {1 1 1 1 1 1 1 1}

test wave-crossing-edges {rising and falling crossings after a time} -body {
    set time {0 1 2 3}
    set values {0 1 0 1}
    list [wave::crossing $time $values 0.5 rise 0] [wave::crossing $time $values 0.5 fall 0] \
        [wave::crossing $time $values 0.5 rise 0.6] [wave::crossing $time $values 0.25 fall 1.5]
} -result {0.5 1.5 2.5 1.75}

test wave-crossing-missing {no crossing after the time is an error} -body {
    wave::crossing {0 1 2 3} {0 1 0 1} 0.5 rise 2.6
} -returnCodes error -match glob -result {no rise*}

test wave-mean-ramp {time average of a ramp on an uneven grid} -body {
    format %.9f [wave::mean {0 0.1 0.5 2 4} {0 0.1 0.5 2 4} 0.25 3.25]
} -result 1.750000000

test wave-settle-band {last entry into the band, from either side} -body {
    set time {0 1 2 3 4 5}
    lmap values {{0 2 0.5 1.2 1 1} {2 0 1.5 0.6 1 1} {1 1 1 1 1 1}} {
        format %.4f [wave::settle $time $values 1.0 0.1 0.5]
    }
} -result {3.5000 3.7500 0.5000}

test wave-settle-never {a record that ends out of band settles at its end} -body {
    wave::settle {0 1 2} {0 0.5 0.7} 1.0 0.1 0
} -result 2

test wave-overshoot-directions {peak beyond final for rising and falling steps} -body {
    set time {0 1 2 3}
    list [format %.6f [wave::overshoot $time {0 1.2 0.9 1} 1.0 0 rise]] \
        [format %.6f [wave::overshoot $time {2 0.7 1.1 1} 1.0 0 fall]] \
        [format %.6f [wave::overshoot $time {0 0.5 0.9 1} 1.0 0 rise]]
} -result {20.000000 30.000000 0.000000}

test wave-resample-orders {linear holds a line and cubic a cubic exactly on an uneven grid} -body {
    set time {0 0.3 1.1 1.5 2.6 3.0 4.2}
    set line [lmap t $time {expr {2.0 * $t - 1.0}}]
    set cubic [lmap t $time {expr {$t ** 3 - 2.0 * $t}}]
    list [lmap y [wave::resample $time $line 0.5 4.0 7] {format %.6f $y}] \
        [lmap y [wave::resample $time $cubic 0.5 4.0 7 3] {format %.6f $y}]
} -result {{0.000000 1.000000 2.000000 3.000000 4.000000 5.000000 6.000000} {-0.875000 -1.000000 0.375000 4.000000 10.625000 21.000000 35.875000}}

test wave-tone-amplitude {single-bin amplitude of a coherent tone with an offset} -body {
    set time {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 1e-11}]
        lappend time $t
        lappend values [expr {0.3 + 0.25 * sin(2 * $::pi * 0.5e9 * $t + 0.4) + 0.1 * cos(2 * $::pi * 0.6e9 * $t)}]
    }
    list [format %.4f [wave::tone $time $values 0.5e9 0 40e-9]] [format %.4f [wave::tone $time $values 0.6e9 0 40e-9]]
} -result {0.2500 0.1000}

test wave-tone-incoherent {a window of partial periods is refused} -body {
    wave::tone {0 1e-9 2e-9 3e-9} {0 1 0 1} 0.3e9 0 3e-9
} -returnCodes error -match glob -result {*not a whole number*}

test wave-extremes-window {extremes include the interpolated window edges} -body {
    wave::extremes {0 1 2 3} {0 4 -2 0} 0.5 2.5
} -result {-2 4}

test wave-read-unordered-time {time that does not increase is refused} -body {
    set path [write_record unordered.txt {time v(a)} {{0 0} {2e-9 1} {1e-9 2}}]
    wave::read $path
} -returnCodes error -match glob -result {*time not increasing*}

test wave-read-short-row {a row with a missing field is refused} -body {
    set path [file join $scratch short_row.txt]
    set channel [open $path w]
    puts $channel "time v(a) v(b)\n0 1 2\n1e-9 3\n2e-9 4 5"
    close $channel
    wave::read $path
} -returnCodes error -match glob -result {*2 fields, header has 3*}

test wave-read-no-header {a record without vector names is refused} -body {
    wave::read [write_record no_header.txt {0 1} {{1e-9 2} {2e-9 3}}]
} -returnCodes error -match glob -result {*no header*}

test wave-read-repeated-time {a record without a single time scale is refused} -body {
    wave::read [write_record repeated.txt {time v(a) time v(b)} {{0 1 0 2} {1e-9 1 1e-9 2}}]
} -returnCodes error -match glob -result {*repeated column*}

test wave-read-one-row {a single time point is refused} -body {
    wave::read [write_record one_row.txt {time v(a)} {{0 1}}]
} -returnCodes error -match glob -result {*1 data rows*}

# IIP3

test iip3-upper-worse {upper IM3 larger: upper side is the figure} -body {
    figures_match [run iip3.tcl $upper_worse v(outp)-v(outn)] [list \
        iip3_dbm [dbm -30 [expr {0.08 / 5e-4}]] \
        iip3_low_dbm [dbm -30 [expr {0.1 / 2e-4}]] \
        iip3_high_dbm [dbm -30 [expr {0.08 / 5e-4}]] \
        out_fund_db [expr {20 * log10(0.09)}]] 0.1
} -result ok

test iip3-lower-worse {lower IM3 larger: lower side is the figure} -body {
    figures_match [run iip3.tcl $lower_worse v(outp)-v(outn)] [list \
        iip3_dbm [dbm -30 [expr {0.1 / 8e-4}]] \
        iip3_low_dbm [dbm -30 [expr {0.1 / 8e-4}]] \
        iip3_high_dbm [dbm -30 [expr {0.08 / 1e-4}]] \
        out_fund_db [expr {20 * log10(0.09)}]] 0.1
} -result ok

test iip3-differential-pair {--pos and --neg take the difference, input power shifts the figure} -body {
    figures_match [run iip3.tcl $pair --pos v(outp) --neg v(outn) --pin-dbm -20] [list \
        iip3_dbm [dbm -20 [expr {0.08 / 5e-4}]] \
        iip3_low_dbm [dbm -20 [expr {0.1 / 2e-4}]] \
        iip3_high_dbm [dbm -20 [expr {0.08 / 5e-4}]] \
        out_fund_db [expr {20 * log10(0.09)}]] 0.1
} -result ok

test iip3-signoff-dir {a relative name is found in SIGNOFF_DIR} -setup {
    set env(SIGNOFF_DIR) $scratch
} -body {
    figures_match [run iip3.tcl upper_worse.txt v(outp)-v(outn) --f1 1e9 --f2 1.1e9 --start 10e-9 --stop 50e-9] [list \
        iip3_dbm [dbm -30 [expr {0.08 / 5e-4}]] \
        iip3_low_dbm [dbm -30 [expr {0.1 / 2e-4}]] \
        iip3_high_dbm [dbm -30 [expr {0.08 / 5e-4}]] \
        out_fund_db [expr {20 * log10(0.09)}]] 0.1
} -cleanup {
    unset env(SIGNOFF_DIR)
} -result ok

test iip3-swapped-tones {f1 above f2 is refused} -body {
    fails_with [run iip3.tcl $upper_worse v(outp)-v(outn) --f1 1.1e9 --f2 1.0e9] "f1 < f2"
} -result fails

test iip3-missing-file {a missing record fails} -body {
    fails_with [run iip3.tcl [file join $scratch absent.txt] v(out)] "no such file"
} -result fails

test iip3-missing-column {a missing column fails} -body {
    fails_with [run iip3.tcl $pair --pos v(outp) --neg v(outx)] "no column"
} -result fails

test iip3-garbled-number {a garbled number fails} -setup {
    set channel [open $upper_worse r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 500 "[lindex [lindex $lines 500] 0] 1.2.3e-2"
    set garbled [file join $scratch garbled_tone.txt]
    set channel [open $garbled w]
    puts -nonewline $channel [join $lines \n]
    close $channel
} -body {
    fails_with [run iip3.tcl $garbled v(outp)-v(outn)] "not a number"
} -result fails

test iip3-incoherent-window {a window of partial periods fails} -body {
    fails_with [run iip3.tcl $upper_worse v(outp)-v(outn) --start 10.3e-9] "not a whole number"
} -result fails

test iip3-short-record {a record that ends before the window fails} -body {
    fails_with [run iip3.tcl $short_tone v(outp)-v(outn)] "outside the record"
} -result fails

test iip3-no-tone {tones absent from the record fail} -body {
    fails_with [run iip3.tcl $upper_worse v(outp)-v(outn) --f1 0.5e9 --f2 0.55e9] "no tone"
} -result fails

test iip3-bad-option {an unknown option or a bad value fails} -body {
    list [fails_with [run iip3.tcl $upper_worse v(outp)-v(outn) --f3 1e9] "unknown option"] \
        [fails_with [run iip3.tcl $upper_worse v(outp)-v(outn) --pin-dbm minus30] "not a number"] \
        [fails_with [run iip3.tcl $pair --pos v(outp)] "usage"]
} -result {fails fails fails}

# Wake-up

test wake-ready-after-settling {READY after settling: margin positive, READY sets wake_ns} -body {
    set settle [expr {30.0 * log(30.0)}]
    figures_match [run wake.tcl {*}[wake_arguments $wake_late]] [list \
        wake_ns 150.5 settle_ns $settle ready_ns 150.5 ready_margin_ns [expr {150.5 - $settle}] \
        overshoot_n_pct 8 overshoot_p_pct 5 overshoot_pct 8] 0.05
} -result ok

test wake-ready-before-settling {READY before settling: margin negative, settling sets wake_ns} -body {
    set settle [expr {30.0 * log(30.0)}]
    figures_match [run wake.tcl {*}[wake_arguments $wake_early]] [list \
        wake_ns $settle settle_ns $settle ready_ns 60.5 ready_margin_ns [expr {60.5 - $settle}] \
        overshoot_n_pct 8 overshoot_p_pct 5 overshoot_pct 8] 0.05
} -result ok

test wake-pmos-worse {PMOS settles last and overshoots most; tag and VCMT window} -body {
    set settle [expected_settle {overshoot 40.0 0.09}]
    figures_match [run wake.tcl {*}[wake_arguments $wake_pmos --tag early --vcmt v(vcmt) --window 25e-9 420e-9]] [list \
        wake_ns_early 100.5 settle_ns_early $settle ready_ns_early 100.5 \
        ready_margin_ns_early [expr {100.5 - $settle}] \
        overshoot_n_pct_early 0 overshoot_p_pct_early 9 overshoot_pct_early 9 \
        vcmt_min_v_early 1.10 vcmt_max_v_early 1.225] 0.05
} -result ok

test wake-current-settles-last {each current's own settling time, read from stderr} -body {
    lassign [run wake.tcl {*}[wake_arguments $wake_pmos]] code output message
    regexp {([0-9.]+) ns \(NMOS\), ([0-9.]+) ns \(PMOS\), ([0-9.]+) ns \(common mode\)} $message -> nmos pmos common
    lmap value [list $nmos $pmos $common] expected [list [expected_settle {plain 10.0}] \
            [expected_settle {overshoot 40.0 0.09}] [expr {5.0 * log(30.0)}]] {
        expr {abs($value - $expected) < 0.05}
    }
} -result {1 1 1}

test wake-missing-file {a missing record fails} -body {
    fails_with [run wake.tcl {*}[wake_arguments [file join $scratch absent.txt]]] "no such file"
} -result fails

test wake-missing-column {a missing column fails} -body {
    fails_with [run wake.tcl {*}[wake_arguments $wake_late --ready v(rdy)]] "no column"
} -result fails

test wake-garbled-number {a nan in the record fails} -setup {
    set channel [open $wake_late r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 1200 [lreplace [lindex $lines 1200] 3 3 nan]
    set garbled [file join $scratch garbled_wake.txt]
    set channel [open $garbled w]
    puts -nonewline $channel [join $lines \n]
    close $channel
} -body {
    fails_with [run wake.tcl {*}[wake_arguments $garbled]] "not a number"
} -result fails

test wake-short-record {a record too short to judge settling fails} -setup {
    set short [wake_record wake_short.txt stop 120.0 ready 50.0]
} -body {
    fails_with [run wake.tcl {*}[wake_arguments $short]] "shorter than 1.5 times"
} -result fails

test wake-no-ready {READY that never rises after release fails} -setup {
    set silent [wake_record wake_silent.txt ready 600.0]
} -body {
    fails_with [run wake.tcl {*}[wake_arguments $silent]] "no rise"
} -result fails

test wake-bad-arguments {missing options and a release outside the record fail} -body {
    list [fails_with [run wake.tcl $wake_late --release 20e-9 --icsn i(vcsn) --icsp i(vcsp) \
            --outp v(outp) --outn v(outn) --ready v(ready)] "--vddd is required"] \
        [fails_with [run wake.tcl {*}[wake_arguments $wake_late --release 600e-9]] "outside the record"] \
        [fails_with [run wake.tcl {*}[wake_arguments $wake_late --vcmt v(vcmt)]] "go together"]
} -result {fails fails fails}

test wake-stop-cuts-second-wake {--stop judges the first wake-up of a record alone} -body {
    set second [wake_record wake_twice.txt stop 900.0]
    set settle [expr {30.0 * log(30.0)}]
    list [figures_match [run wake.tcl {*}[wake_arguments $second --stop 500e-9]] [list \
            wake_ns 150.5 settle_ns $settle ready_ns 150.5 ready_margin_ns [expr {150.5 - $settle}] \
            overshoot_n_pct 8 overshoot_p_pct 5 overshoot_pct 8] 0.05] \
        [fails_with [run wake.tcl {*}[wake_arguments $second --stop 950e-9]] "past the record"] \
        [fails_with [run wake.tcl {*}[wake_arguments $second --stop 0.05e-9]] "fewer than two rows"]
} -result {ok fails fails}

test wake-stop-needed {without --stop a second disturbance moves the figures} -body {
    set path [file join $scratch wake_disturbed.txt]
    set rows {}
    set channel [open [wake_record wake_base.txt stop 900.0] r]
    set header [gets $channel]
    while {[gets $channel line] >= 0} {
        lassign $line t n p outp outn ready vcmt
        # a second power-down from 600 ns drops both currents
        if {$t > 600e-9} {
            set n 0.0
            set p 0.0
        }
        lappend rows [list $t $n $p $outp $outn $ready $vcmt]
    }
    close $channel
    write_record wake_disturbed.txt [split $header] $rows
    list [fails_with [run wake.tcl {*}[wake_arguments $path]] "not positive"] \
        [figures_match [run wake.tcl {*}[wake_arguments $path --stop 550e-9]] [list \
            wake_ns 150.5 settle_ns [expr {30.0 * log(30.0)}] ready_ns 150.5 \
            ready_margin_ns [expr {150.5 - 30.0 * log(30.0)}] \
            overshoot_n_pct 8 overshoot_p_pct 5 overshoot_pct 8] 0.05]
} -result {fails ok}

# Tone gain

# A 1 GHz input of 10 mV and an output pair whose difference is 60 mV, with a
# common-mode tone that a sign slip would let through
proc gain_record {name {input 0.01} {output 0.06} {stop 50e-9}} {
    set rows {}
    foreach t [tone_times $stop] {
        set x [expr {2 * $::pi * 1.0e9 * $t}]
        set common [expr {0.9 + 0.04 * cos($x)}]
        set difference [expr {$output * cos($x + 2.5) + 0.002 * cos(3 * $x)}]
        lappend rows [list $t [expr {0.4 + $input * cos($x)}] [expr {$common + 0.5 * $difference}] \
                [expr {$common - 0.5 * $difference}]]
    }
    return [write_record $name {time v(rfin) v(outp) v(outn)} $rows]
}

set gain_six [gain_record gain_six.txt]
set gain_arguments {--pos v(outp) --neg v(outn) --in v(rfin) --start 10e-9 --stop 50e-9}

test gain-known {differential output over input, 6x is 15.56 dB} -body {
    figures_match [run gain.tcl $gain_six {*}$gain_arguments] [list \
        gain_db [expr {20 * log10(6.0)}] in_amplitude_v 0.01 out_amplitude_v 0.06] 0.02
} -result ok

test gain-half-input {half the input amplitude reads 6 dB more} -body {
    figures_match [run gain.tcl [gain_record gain_twelve.txt 0.005] {*}$gain_arguments] [list \
        gain_db [expr {20 * log10(12.0)}] in_amplitude_v 0.005 out_amplitude_v 0.06] 0.02
} -result ok

test gain-one-side {one output alone against the pair: the common mode shows} -body {
    set result [run gain.tcl $gain_six --pos v(outp) --neg v(rfin) --in v(rfin) --start 10e-9 --stop 50e-9]
    expr {[figures_match $result [list gain_db [expr {20 * log10(6.0)}] \
        in_amplitude_v 0.01 out_amplitude_v 0.06] 0.5] ne "ok"}
} -result 1

test gain-missing-column {a missing input column fails} -body {
    fails_with [run gain.tcl $gain_six --pos v(outp) --neg v(outn) --in v(nope) --start 10e-9 --stop 50e-9] "v(nope)"
} -result fails

test gain-no-input-tone {an input with no tone at the frequency fails} -body {
    fails_with [run gain.tcl [gain_record gain_silent.txt 0.0] {*}$gain_arguments] "no input tone"
} -result fails

test gain-short-record {a record that ends inside the window fails} -body {
    fails_with [run gain.tcl [gain_record gain_short.txt 0.01 0.06 40e-9] {*}$gain_arguments] ""
} -result fails

test gain-missing-file {a missing record fails} -body {
    fails_with [run gain.tcl [file join $scratch none.txt] {*}$gain_arguments] ""
} -result fails

file delete -force $scratch
cleanupTests
