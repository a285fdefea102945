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
    set settings [dict merge {f1 1.0e9 f2 1.1e9 stop 50e-9 differential 0 drift 0} $args]
    dict with settings {}
    lassign $amplitudes a1 a2 alow ahigh
    set rows {}
    foreach t [tone_times $stop] {
        set signal [expr {0.02 + $a1 * cos(2 * $::pi * $f1 * $t + 0.3) + $a2 * cos(2 * $::pi * $f2 * $t - 1.0)
                + $alow * cos(2 * $::pi * (2 * $f1 - $f2) * $t + 2.0) + $ahigh * sin(2 * $::pi * (2 * $f2 - $f1) * $t)
                + 0.01 * cos(2 * $::pi * 3 * $f1 * $t) + $drift * exp(-$t / 20e-9)}]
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

# The figures a run printed, as a dict, or an error for a failed run or a stray line
proc printed_figures {result} {
    lassign $result code output message
    if {$code != 0} {
        return -code error "exit $code: $message"
    }
    set printed {}
    foreach line [split [string trim $output] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            return -code error "not a figure line: $line"
        }
        dict set printed $name $value
    }
    return $printed
}

# "ok" when the run printed exactly the expected figures, each within tolerance
proc figures_match {result expected tolerance} {
    if {[catch {printed_figures $result} printed]} {
        return $printed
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
set drifting [two_tone drifting.txt {0.1 0.08 2e-4 5e-4} drift 0.05]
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

# Through the rectangular window the drift's step of 0.026 V leaks about 2.3e-4 V into bin 36.
test wave-tone-hann-drift {the Hann window holds a small tone's amplitude under a settling drift} -body {
    set time [tone_times 40e-9]
    set values [lmap t $time {
        expr {0.1 * cos(2 * $::pi * 1.0e9 * $t) + 1e-4 * sin(2 * $::pi * 0.9e9 * $t + 0.5) + 0.05 * exp(-($t + 10e-9) / 20e-9)}
    }]
    set hann [wave::tone $time $values 0.9e9 0 40e-9 hann]
    set rectangular [wave::tone $time $values 0.9e9 0 40e-9]
    list [expr {abs($hann - 1e-4) < 1e-6}] [format %.4f [wave::tone $time $values 1.0e9 0 40e-9 hann]] \
        [expr {abs($rectangular - 1e-4) > 0.5e-4}]
} -result {1 0.1000 1}

test wave-tone-bad-window {an unknown window is refused} -body {
    wave::tone {0 1e-9 2e-9 3e-9} {0 1 0 1} 1e9 0 3e-9 blackman
} -returnCodes error -match glob -result {*not rectangular or hann*}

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

test iip3-drift {a settling drift leaves the Hann figure alone and moves the rectangular one} -body {
    set expected [list \
        iip3_dbm [dbm -30 [expr {0.08 / 5e-4}]] \
        iip3_low_dbm [dbm -30 [expr {0.1 / 2e-4}]] \
        iip3_high_dbm [dbm -30 [expr {0.08 / 5e-4}]] \
        out_fund_db [expr {20 * log10(0.09)}]]
    set rectangular [printed_figures [run iip3.tcl $drifting v(outp)-v(outn) --window rectangular]]
    list [figures_match [run iip3.tcl $drifting v(outp)-v(outn)] $expected 0.1] \
        [expr {abs([dict get $rectangular iip3_dbm] - [dict get $expected iip3_dbm]) > 1.0}]
} -result {ok 1}

test iip3-close-tones {tones less than two bins apart are refused for the Hann window} -body {
    fails_with [run iip3.tcl $upper_worse v(outp)-v(outn) --f2 1.025e9] "at least"
} -result fails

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
        vcmt_min_v_early 1.10 vcmt_max_v_early 1.225 out_low_v_early 1.1708] 0.05
} -result ok

test wake-output-low {lowest output level in the window, with OUTN lower and with the columns swapped} -body {
    set window {--vcmt v(vcmt) --window 25e-9 420e-9}
    set low {}
    foreach order {{--outp v(outp) --outn v(outn)} {--outp v(outn) --outn v(outp)}} {
        set output [lindex [run wake.tcl {*}[wake_arguments $wake_pmos {*}$window {*}$order]] 1]
        regexp {out_low_v = ([-0-9.e]+)} $output -> value
        lappend low [format %.4f $value]
    }
    set low
} -result {1.1708 1.1708}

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

# Frequency records

test wave-read-frequency-scale {an AC record reads with the frequency scale and only with it} -body {
    set path [write_record ac_scale.txt {frequency v(a)} {{1e3 1} {1e4 2} {1e5 3}}]
    list [wave::column [wave::read $path frequency] frequency] [catch {wave::read $path} message] $message
} -match glob -result {{1000.0 10000.0 100000.0} 1 {*first column is "frequency", not time}}

test wave-read-frequency-unordered {frequency that does not increase is refused} -body {
    wave::read [write_record ac_unordered.txt {frequency v(a)} {{1e3 1} {1e3 2} {1e5 3}}] frequency
} -returnCodes error -match glob -result {*frequency not increasing at 1000.0 Hz}

test wave-read-unknown-scale {a scale other than time or frequency is refused} -body {
    wave::read [write_record ac_other.txt {frequency v(a)} {{1e3 1} {1e4 2}}] voltage
} -returnCodes error -match glob -result {*not time or frequency}

# "ok" when the run printed exactly the expected figures, each within its own tolerance;
# expected holds name {value tolerance} pairs
proc figures_within {result expected} {
    if {[catch {printed_figures $result} printed]} {
        return $printed
    }
    if {[dict keys $printed] ne [dict keys $expected]} {
        return "printed [dict keys $printed]"
    }
    foreach {name limits} $expected {
        lassign $limits value tolerance
        if {abs([dict get $printed $name] - $value) > $tolerance} {
            return "$name = [dict get $printed $name], expected $value"
        }
    }
    return ok
}

proc garble {path name row field text} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines $row [lreplace [lindex $lines $row] $field $field $text]
    set garbled [file join $::scratch $name]
    set channel [open $garbled w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $garbled
}

# Noise figure

set boltzmann 1.380649e-23

# A row of a 50 ohm bench with voltage gain gain whose source ran at kelvin; each
# contributor and the unlisted rest are given as fractions of the source's noise at 290 K
proc noise_row {frequency gain kelvin parts rest} {
    set source290 [expr {4.0 * $::boltzmann * 290.0 * 50.0 * $gain ** 2}]
    set source [expr {4.0 * $::boltzmann * $kelvin * 50.0 * $gain ** 2}]
    set output [expr {$source + $rest * $source290}]
    set densities {}
    foreach part $parts {
        lappend densities [expr {sqrt($part * $source290)}]
        set output [expr {$output + $part * $source290}]
    }
    set output [expr {sqrt($output)}]
    return [list $frequency $output [expr {$output / $gain}] [expr {sqrt($source)}] {*}$densities]
}

proc noise_record {name rows} {
    return [write_record $name {frequency onoise_spectrum inoise_spectrum n_source n_mcg n_rcg} $rows]
}

set noise_known [noise_record noise_known.txt [list \
    [noise_row 0.9e9 8.0 300.0 {0.1 0.6} 0.3] \
    [noise_row 1.0e9 10.0 300.0 {0.5 0.25} 0.1] \
    [noise_row 1.1e9 12.0 300.0 {0.2 0.05} 0.02]]]

# Expected figures from shares of the source's noise at 290 K
proc nf_expected {source parts rest} {
    set total [expr {$source + [tcl::mathop::+ {*}$parts] + $rest}]
    set figures [list nf_db [expr {10.0 * log10($total / $source)}] share_source [expr {$source / $total}]]
    foreach name {mcg rcg} part $parts {
        lappend figures share_$name [expr {$part / $total}]
    }
    lappend figures share_rest [expr {$rest / $total}]
    return $figures
}

test nf-known {gain 10, a source at 300 K and two contributors of known shares} -body {
    figures_match [run nf.tcl $noise_known --frequency 1e9 --source n_source --rs 50] \
        [nf_expected 1.0 {0.5 0.25} 0.1] 1e-4
} -result ok

test nf-source-at-290 {a source at 290 K gives 10 log10 of output noise over the source's share} -setup {
    set row [noise_row 1.0e9 10.0 290.0 {0.3 0.2} 0.0]
    set path [noise_record noise_290.txt [list [noise_row 0.9e9 10.0 290.0 {0.1 0.1} 0.0] $row]]
} -body {
    set output [lindex $row 1]
    set source290 [expr {4.0 * $boltzmann * 290.0 * 50.0 * 100.0}]
    figures_match [run nf.tcl $path --frequency 1e9 --source n_source --rs 50] [list \
        nf_db [expr {10.0 * log10($output ** 2 / $source290)}] \
        share_source [expr {1.0 / 1.5}] share_mcg [expr {0.3 / 1.5}] share_rcg [expr {0.2 / 1.5}] \
        share_rest 0.0] 1e-4
} -result ok

test nf-twice-source-noise {twice 4kTR at 290 K moves the figure by the computed amount} -body {
    figures_match [run nf.tcl $noise_known --frequency 1e9 --source n_source --rs 100] \
        [nf_expected 2.0 {0.5 0.25} 0.1] 1e-4
} -result ok

test nf-source-temperature {the source's own temperature in the record does not move the figure} -setup {
    set hot [noise_record noise_hot.txt [list \
        [noise_row 1.0e9 10.0 600.0 {0.5 0.25} 0.1] [noise_row 1.1e9 10.0 600.0 {0.5 0.25} 0.1]]]
} -body {
    figures_match [run nf.tcl $hot --frequency 1e9 --source n_source --rs 50] \
        [nf_expected 1.0 {0.5 0.25} 0.1] 1e-4
} -result ok

test nf-picks-row {each frequency of a three-row record reads its own row} -body {
    list [figures_match [run nf.tcl $noise_known --frequency 1.1e9 --source n_source --rs 50] \
            [nf_expected 1.0 {0.2 0.05} 0.02] 1e-4] \
        [figures_match [run nf.tcl $noise_known --frequency 9e8 --source n_source --rs 50] \
            [nf_expected 1.0 {0.1 0.6} 0.3] 1e-4] \
        [figures_match [run nf.tcl $noise_known --frequency 1.0000000001e9 --source n_source --rs 50] \
            [nf_expected 1.0 {0.5 0.25} 0.1] 1e-4]
} -result {ok ok ok}

test nf-missing-row {a frequency with no row fails} -body {
    fails_with [run nf.tcl $noise_known --frequency 1.05e9 --source n_source --rs 50] "no row at"
} -result fails

test nf-missing-column {a missing source column fails} -body {
    fails_with [run nf.tcl $noise_known --frequency 1e9 --source n_rsource --rs 50] "no column"
} -result fails

test nf-garbled-number {a garbled density fails} -body {
    fails_with [run nf.tcl [garble $noise_known noise_garbled.txt 2 4 1.2.3e-9] \
        --frequency 1e9 --source n_source --rs 50] "not a number"
} -result fails

test nf-negative-added {a source column above the output noise fails} -body {
    fails_with [run nf.tcl [garble $noise_known noise_negative.txt 2 3 1e-7] \
        --frequency 1e9 --source n_source --rs 50] "added noise is negative"
} -result fails

test nf-shares-above-one {contributors that hold more than the added noise fail} -setup {
    set path [noise_record noise_over.txt [list \
        [lreplace [noise_row 1.0e9 10.0 300.0 {0.5 0.25} 0.1] 5 5 1e-8] [noise_row 1.1e9 10.0 300.0 {0.5 0.25} 0.1]]]
} -body {
    fails_with [run nf.tcl $path --frequency 1e9 --source n_source --rs 50] "above 1"
} -result fails

test nf-zero-input-noise {zero input-referred noise fails} -setup {
    set path [noise_record noise_zero.txt [list \
        [lreplace [noise_row 1.0e9 10.0 300.0 {0.5 0.25} 0.1] 2 2 0.0] [noise_row 1.1e9 10.0 300.0 {0.5 0.25} 0.1]]]
} -body {
    fails_with [run nf.tcl $path --frequency 1e9 --source n_source --rs 50] "zero"
} -result fails

test nf-bad-input {a missing file, a time record and missing options fail} -body {
    list [fails_with [run nf.tcl [file join $scratch absent.txt] --frequency 1e9 --source n_source --rs 50] \
            "no such file"] \
        [fails_with [run nf.tcl $upper_worse --frequency 1e9 --source n_source --rs 50] "not frequency"] \
        [fails_with [run nf.tcl $noise_known --frequency 1e9 --source n_source] "--rs is required"] \
        [fails_with [run nf.tcl $noise_known --frequency 1e9 --source onoise_spectrum --rs 50] "not a contributor"]
} -result {fails fails fails fails}

# Loop stability

# T = sign gain / product of (1 + j f/p) over the poles, 40 points a decade
proc loop_record {name gain poles first last args} {
    set settings [dict merge {sign 1 header {frequency t_re t_im}} $args]
    set rows {}
    for {set k [expr {round(40 * $first)}]} {$k <= round(40 * $last)} {incr k} {
        set f [expr {10.0 ** ($k / 40.0)}]
        set magnitude [expr {$gain}]
        set angle 0.0
        foreach pole $poles {
            set magnitude [expr {$magnitude / hypot(1.0, $f / $pole)}]
            set angle [expr {$angle - atan($f / $pole)}]
        }
        set sign [dict get $settings sign]
        lappend rows [list $f [expr {$sign * $magnitude * cos($angle)}] [expr {$sign * $magnitude * sin($angle)}]]
    }
    return [write_record $name [dict get $settings header] $rows]
}

proc degrees {radians} {
    return [expr {$radians * 180.0 / $::pi}]
}

# Two poles at 10 kHz and 10 MHz with a gain of 1000
proc two_pole_expected {} {
    set a [expr {1.0 / (1e4 * 1e7) ** 2}]
    set b [expr {1.0 / 1e4 ** 2 + 1.0 / 1e7 ** 2}]
    set c [expr {1.0 - 1000.0 ** 2}]
    set ugf [expr {sqrt((-$b + sqrt($b ** 2 - 4.0 * $a * $c)) / (2.0 * $a))}]
    set pm [expr {180.0 - [degrees [expr {atan($ugf / 1e4) + atan($ugf / 1e7)}]]}]
    return [list pm_deg [list $pm 0.5] ugf_hz [list $ugf [expr {0.01 * $ugf}]] dc_gain_db {60.0 0.01}]
}

# Three poles at 1 MHz with a gain of 5: the phase reaches -180 degrees at sqrt(3) MHz, where |T| is 5/8
proc three_pole_expected {} {
    set x [expr {sqrt(5.0 ** (2.0 / 3.0) - 1.0)}]
    return [list pm_deg [list [expr {180.0 - 3.0 * [degrees [expr {atan($x)}]]}] 0.5] \
        ugf_hz [list [expr {1e6 * $x}] [expr {1e4 * $x}]] \
        dc_gain_db [list [expr {20.0 * log10(5.0)}] 0.01] \
        gain_margin_db [list [expr {20.0 * log10(8.0 / 5.0)}] 0.05]]
}

set loop_two [loop_record loop_two.txt 1000.0 {1e4 1e7} 2 10]
set loop_three [loop_record loop_three.txt 5.0 {1e6 1e6 1e6} 3 9]

test loop-two-pole {phase margin and crossing of a two-pole loop against the closed form} -body {
    lassign [run loop.tcl $loop_two --re t_re --im t_im] code output message
    list [figures_within [list $code $output $message] [two_pole_expected]] \
        [string match "*no gain margin*" $message]
} -result {ok 1}

test loop-three-pole {gain margin of a three-pole loop whose phase passes -180 degrees} -body {
    figures_within [run loop.tcl $loop_three --re t_re --im t_im] [three_pole_expected]
} -result ok

test loop-inverted-sign {a loop of inverted sign fails} -body {
    fails_with [run loop.tcl [loop_record loop_inverted.txt 1000.0 {1e4 1e7} 2 10 sign -1] \
        --re t_re --im t_im] "sign of the loop"
} -result fails

test loop-never-unity {|T| that never falls below 1 fails} -body {
    fails_with [run loop.tcl [loop_record loop_short.txt 1000.0 {1e4 1e7} 2 5] --re t_re --im t_im] \
        "never falls through 1"
} -result fails

test loop-low-start {|T| below 1 at the first point fails} -body {
    fails_with [run loop.tcl [loop_record loop_low.txt 0.5 {1e4 1e7} 2 10] --re t_re --im t_im] \
        "below 1 at the first point"
} -result fails

test loop-swapped-columns {real and imaginary parts exchanged never give the right figures} -body {
    lmap {path expected} [list $loop_two [two_pole_expected] $loop_three [three_pole_expected]] {
        expr {[figures_within [run loop.tcl $path --re t_im --im t_re] $expected] ne "ok"}
    }
} -result {1 1}

test loop-bad-input {a missing file or column, a garbled number and a time record fail} -body {
    list [fails_with [run loop.tcl [file join $scratch absent.txt] --re t_re --im t_im] "no such file"] \
        [fails_with [run loop.tcl $loop_two --re t_re --im t_imag] "no column"] \
        [fails_with [run loop.tcl [garble $loop_two loop_garbled.txt 100 2 nan] --re t_re --im t_im] \
            "not a number"] \
        [fails_with [run loop.tcl [loop_record loop_time.txt 1000.0 {1e4 1e7} 2 10 \
            header {time t_re t_im}] --re t_re --im t_im] "not frequency"] \
        [fails_with [run loop.tcl $loop_two --re t_re] "--im is required"]
} -result {fails fails fails fails fails}

test loop-real-swapped {the real record with re and im exchanged fails rather than reading 354 degrees} -body {
    set real [file join $scratch loop_real.txt]
    set rows {}
    foreach f [lmap k [lrange [lsearch -all [lrepeat 121 x] x] 0 end] {expr {1e3 * 10 ** ($k / 20.0)}}] {
        # one pole at 100 kHz, a second at 30 MHz, a small positive phase at the first point
        set z1 [list 1.0 [expr {$f / 1e5}]]
        set z2 [list 1.0 [expr {$f / 3e7}]]
        set re [expr {[lindex $z1 0] * [lindex $z2 0] - [lindex $z1 1] * [lindex $z2 1]}]
        set im [expr {[lindex $z1 0] * [lindex $z2 1] + [lindex $z1 1] * [lindex $z2 0]}]
        set d [expr {$re * $re + $im * $im}]
        set t_re [expr {160.0 * $re / $d}]
        set t_im [expr {-160.0 * $im / $d + 1.8}]
        lappend rows [list $f $t_re $t_im]
    }
    write_record loop_real.txt {frequency t_re t_im} $rows
    fails_with [run loop.tcl $real --re t_im --im t_re] "above 180"
} -result fails

# Step at 200 ns from 0.8 V; order 1 is a single pole of tau, order 2 a pair of damping zeta at 10 MHz
proc step_record {name delta order shape {stop 1000.0}} {
    set rows {}
    set count [expr {round($stop / 0.5)}]
    set omega [expr {2 * $::pi * 1e7}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {0.5 * $k}]
        set x [expr {($t - 200.0) * 1e-9}]
        if {$x <= 0} {
            set response 0.0
        } elseif {$order == 1} {
            set response [expr {1.0 - exp(-$x / ($shape * 1e-9))}]
        } else {
            set damped [expr {$omega * sqrt(1.0 - $shape * $shape)}]
            set response [expr {1.0 - exp(-$shape * $omega * $x)
                * (cos($damped * $x) + $shape / sqrt(1.0 - $shape * $shape) * sin($damped * $x))}]
        }
        lappend rows [list [expr {$t * 1e-9}] [expr {0.8 + $delta * $response}] 1.2]
    }
    return [write_record $name {time v(vbp) v(outn)} $rows]
}

test step-overshoot-both-signs {a pair with zeta 0.5 overshoots 16.3%, rising and falling} -body {
    list [figures_match [run step.tcl [step_record step_rise.txt 2e-3 2 0.5] --signal v(vbp) --step 200e-9 \
            --before 100e-9] [list step_overshoot_pct 16.30 step_settle_ns 84.2 step_delta_mv 2.0] 0.3] \
        [figures_match [run step.tcl [step_record step_fall.txt -2e-3 2 0.5] --signal v(vbp) --step 200e-9 \
            --before 100e-9] [list step_overshoot_pct 16.30 step_settle_ns 84.2 step_delta_mv -2.0] 0.3]
} -result {ok ok}

test step-single-pole {a single pole of 50 ns has no overshoot and settles to 5% in 150 ns} -body {
    figures_match [run step.tcl [step_record step_pole.txt 1.5e-3 1 50.0] --signal v(vbp) --step 200e-9 \
        --before 100e-9] [list step_overshoot_pct 0.0 step_settle_ns 149.8 step_delta_mv 1.5] 0.3
} -result ok

test step-bad-input {a missing file or column, a garbled number, a flat signal and a short record fail} -body {
    set pole [step_record step_pole.txt 1.5e-3 1 50.0]
    list [fails_with [run step.tcl [file join $scratch absent.txt] --signal v(vbp) --step 200e-9 --before 100e-9] \
            "no such file"] \
        [fails_with [run step.tcl $pole --signal v(vbpr) --step 200e-9 --before 100e-9] "no column"] \
        [fails_with [run step.tcl [garble $pole step_garbled.txt 900 1 nan] --signal v(vbp) --step 200e-9 \
            --before 100e-9] "not a number"] \
        [fails_with [run step.tcl $pole --signal v(outn) --step 200e-9 --before 100e-9] "does not move"] \
        [fails_with [run step.tcl [step_record step_slow.txt 1.5e-3 1 400.0] --signal v(vbp) --step 200e-9 \
            --before 100e-9] "shorter than 1.5 times"] \
        [fails_with [run step.tcl $pole --signal v(vbp) --step 200e-9] "--before"]
} -result {fails fails fails fails fails fails}

file delete -force $scratch
cleanupTests
