# Tests of the model bench's parameter procedures on made-up records

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model params.tcl]

set scratch [file join /tmp model-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc write_text {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# AC record with OUTP = g e^(j phi) / 2, OUTN = -OUTP, RFIN = 0.5 e^(-j 0.2), SRC = 1
proc ac_record {name {swap 0}} {
    set text "frequency real(outp) imag(outp) real(outn) imag(outn) real(rfin) imag(rfin) real(src) imag(src)\n"
    foreach frequency {4e8 1e9 2e9} gain {8.0 6.0 4.0} phase {-0.1 -0.4 -0.8} {
        set p [list [expr {0.5 * $gain * cos($phase)}] [expr {0.5 * $gain * sin($phase)}]]
        set n [list [expr {-[lindex $p 0]}] [expr {-[lindex $p 1]}]]
        if {$swap} {
            lassign [list $n $p] p n
        }
        append text [format "%.9e %.9e %.9e %.9e %.9e %.9e %.9e 1 0\n" $frequency {*}$p {*}$n \
                [expr {0.5 * cos(-0.2)}] [expr {0.5 * sin(-0.2)}]]
    }
    return [write_text $name $text]
}

proc near {a b {tolerance 1e-6}} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($b), 1e-30)}]
}

# Figures

test figures-known {name = number lines are read and other lines are left} -body {
    params::figures "model: a log line\ngain_db = 18.5\n| echoed = 3\nnf_db=3.2e0\n"
} -result {gain_db 18.5 nf_db 3.2}

test figures-bad {a repeated or garbled figure fails} -body {
    list [catch {params::figures "a = 1\na = 2"} message] [string match *twice* $message] \
        [catch {params::figures "a = 1.2.3"} message] [string match "*not a number*" $message] \
        [catch {params::figure {a 1} b} message] [string match "*no figure b*" $message]
} -result {1 1 1 1 1 1}

# AC points

test ac-points-known {the pin gain and the match at a known point} -body {
    set point [lindex [params::ac_points [wave::read [ac_record ac.dat] frequency]] 1]
    lassign $point frequency gain match
    # gain 6 e^(-j 0.4) over 0.5 e^(-j 0.2) is 12 e^(-j 0.2)
    list [near $frequency 1e9] [near [wave::magnitude $gain] 12.0] [near [expr {atan2([lindex $gain 1], [lindex $gain 0])}] -0.2] \
        [near [wave::magnitude $match] 0.5] [near [expr {atan2([lindex $match 1], [lindex $match 0])}] -0.2]
} -result {1 1 1 1 1}

test ac-points-swapped {swapped outputs turn the gain's sign} -body {
    set gain [lindex [lindex [params::ac_points [wave::read [ac_record ac_swapped.dat 1] frequency]] 1] 1]
    list [near [lindex $gain 0] [expr {-12.0 * cos(-0.2)}]] [near [lindex $gain 1] [expr {-12.0 * sin(-0.2)}]]
} -result {1 1}

test ac-points-missing {a record without the source column fails} -body {
    set path [write_text ac_short.dat "frequency real(outp) imag(outp)\n1e9 1 0\n2e9 1 0\n"]
    list [catch {params::ac_points [wave::read $path frequency]} message] [string match "*no column*" $message]
} -result {1 1}

test point-at {a point is found by frequency, and a missing one fails} -body {
    set points {{4e8 {1 0} {0.5 0}} {1.000000e+09 {7 -3} {0.48 0}}}
    list [lindex [params::point_at $points 1e9] 1] [catch {params::point_at $points 2e9}]
} -result {{7 -3} 1}

# Noise, levels and the match

test added-noise-known {the source's share comes off and the rest is referred to the pin} -body {
    near [params::added_noise 3e-9 1e-9 2.0] 2e-18
} -result 1

test added-noise-bad {a source share above the whole, or a zero gain, fails} -body {
    list [catch {params::added_noise 1e-9 2e-9 2.0}] [catch {params::added_noise 1e-9 0 0}]
} -result {1 1}

test emf-amplitude {-30 dBm available from 50 ohm is 20 mV open-circuit} -body {
    list [near [params::emf_amplitude -30 50] 0.02] [near [params::emf_amplitude -10 50] 0.2] \
        [catch {params::emf_amplitude -30 0}]
} -result {1 1 1}

test match-at {linear between points, exact on a point, and outside fails} -body {
    set points {{1e9 {0 0} {0.5 0}} {2e9 {0 0} {0 0.3}}}
    list [near [params::match_at $points 1e9] 0.5] [near [params::match_at $points 1.5e9] 0.4] \
        [near [params::match_at $points 2e9] 0.3] [catch {params::match_at $points 3e9}]
} -result {1 1 1 1}

# Output swing

test output-swing-known {the limit is recovered from a tone that it compressed} -body {
    set gain 8.0
    set iip3 0.7
    set in 0.1
    set squeeze [expr {1.0 / sqrt(1.0 + 2.0 * ($in / $iip3) ** 2)}]
    set z [expr {$gain * $squeeze * $in}]
    set out [expr {$z / (1.0 + ($z / 0.9) ** 6) ** (1.0 / 6.0)}]
    near [params::output_swing $gain $iip3 $in $out] 0.9
} -result 1

test output-swing-none {a tone no more compressed than the third-order term gives no limit} -body {
    list [params::output_swing 8.0 0.7 0.1 0.9] [catch {params::output_swing 8.0 0.7 0 0.5}]
} -result {0.0 1}

# Compression and the worst point

test p1db-known {the level 1 dB down, between two levels} -body {
    # 18 dB flat, then 17.5 at -2 and 16.5 at 0: 17 dB is crossed at -1 dBm
    near [params::p1db {-10 -4 -2 0 2} {18.0 18.0 17.5 16.5 15.0}] -1.0
} -result 1

test p1db-bad {no fall, a fall at the first level, falling levels or unequal lists fail} -body {
    list [catch {params::p1db {-10 0} {18 17.5}}] [catch {params::p1db {-10 0} {16.5 18}}] \
        [catch {params::p1db {0 -10 -20} {18 18 10}}] [catch {params::p1db {-10 0} {18}}]
} -result {1 1 1 1}

test lowest-both-orders {the lowest value is picked whichever comes first} -body {
    list [params::lowest {0.5e9 6.8 1.9e9 8.0}] [params::lowest {1.9e9 8.0 0.5e9 6.8}] \
        [params::lowest {a -3 b -12.5 c 4}] [catch {params::lowest {}}]
} -result {{0.5e9 6.8} {0.5e9 6.8} {b -12.5} 1}

# Schedule and settling

set schedule_text "step bias_pd 70.0\nstep csp_pd 130.0\nstep csn_pd 150.0\nstep fc 190.0\nstep tie 210.0\n\
step trim_hold 250.0\nstep ready 270.0\nrelease 30.45\nmodel_tb.sv:190: \$finish called\n"

test schedule-known {step lines are read, other lines left} -body {
    set schedule [params::schedule $schedule_text]
    list [dict get $schedule tie] [dict get $schedule release] [dict size $schedule]
} -result {210.0 30.45 8}

test schedule-bad {a missing, repeated or garbled step fails} -body {
    list [catch {params::schedule [string map {"step fc 190.0\n" ""} $schedule_text]}] \
        [catch {params::schedule "$schedule_text\nstep fc 191.0"}] \
        [catch {params::schedule [string map {190.0 19x} $schedule_text]}]
} -result {1 1 1}

test settle-step-known {the last step at or before settling, with the delay after it} -body {
    set schedule [params::schedule $schedule_text]
    list [params::settle_step $schedule 221.5] [params::settle_step $schedule 250.0] \
        [params::settle_step $schedule 100.0]
} -result {{4 11.5} {5 0.0} {0 30.0}}

test settle-step-bad {settling before the first step, or steps out of order, fail} -body {
    set schedule [params::schedule $schedule_text]
    set swapped [dict replace $schedule csp_pd 150.0 csn_pd 130.0]
    list [catch {params::settle_step $schedule 60.0}] [catch {params::settle_step $swapped 200.0} message] \
        [string match "*before*" $message]
} -result {1 1 1}

# Parameter file

test write-file {the file holds one line a point and each value} -body {
    set path [file join $scratch model.params]
    params::write $path tt {{4e8 {8 -1} {0.5 0}} {2e9 {5 -4} {0.4 -0.2}}} {2e-19 1e-19} 0.7 0.9 {4 11.5} 8.6
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lindex $lines 2] [lrange $lines end-4 end]
} -result {9 {point 4.000000e+08 8.000000e+00 -1.000000e+00 5.000000e-01 0.000000e+00 2.000000e-19} {{iip3_pin_v 7.000000e-01} {swing_v 9.000000e-01} {settle_step 4} {settle_after_ns 11.5000} {active_ma 8.600000e+00}}}

# The model and its testbench on a flat amplifier

set ::root $root
set binary [file join $scratch model_tb.vvp]
params::compile $binary
set flat [file join $root tests cases model_flat.params]

proc model_run {params args} {
    return [params::figures [exec vvp -n $::binary +model_params=$params {*}$args 2>@1]]
}

test model-gain-known {20 dB flat, and the swing limit's compression of a 0.1 V tone} -body {
    set small [params::figure [model_run $flat +mode=gain +carrier=1e9 +amplitude=0.001] model_gain_db]
    set limited [write_text limited.params [string map {"swing_v 0" "swing_v 1.0"} [read [open $flat]]]]
    set large [params::figure [model_run $limited +mode=gain +carrier=1e9 +amplitude=0.1] model_gain_db]
    # squeeze 1/sqrt(1.08), then (1 + z^6)^(-1/6) with z = 10 squeeze 0.1
    set z [expr {1.0 / sqrt(1.08)}]
    list [near $small 20.0 1e-3] [near $large [expr {20.0 * log10(10.0 * $z * (1.0 + $z ** 6) ** (-1.0 / 6.0))}] 1e-3]
} -result {1 1}

test model-noise-known {the noise figure of 1e-19 V^2/Hz on the pin behind a 0.5 match} -body {
    set source [expr {4.0 * $params::boltzmann * 290.0 * 50.0 * 0.25}]
    near [params::figure [model_run $flat +mode=noise +carrier=1e9 +match=0.5] model_nf_db] \
        [expr {10.0 * log10(1.0 + 1e-19 / $source)}] 0.02
} -result 1

test model-iip3-known {two 10 mV tones on the pin against 0.5 V read -30 dBm plus 34 dB} -body {
    near [params::figure [model_run $flat +mode=twotone +carrier=1.05e9 +amplitude=0.01 +pin_dbm=-30] \
        model_iip3_dbm] [expr {-30.0 + 20.0 * log10(0.5 / 0.01)}] 0.01
} -result 1

test model-wake-known {settled 10 ns after the tie step, READY on its own edge} -body {
    set figures [model_run $flat +mode=wake]
    list [params::figure $figures model_settle_ns] [params::figure $figures model_ready_ns]
} -result {189.55 239.55}

test model-bad-params {an unknown key, a short point, a missing file or a carrier off the table fail} -body {
    set text [read [open $flat]]
    list [catch {model_run [write_text bad_key.params "$text\nbogus 1\n"] +mode=wake}] \
        [catch {model_run [write_text short.params "point 1e9 10 0 0.5\n"] +mode=wake}] \
        [catch {model_run [file join $scratch absent.params] +mode=wake}] \
        [catch {model_run $flat +mode=gain +carrier=3e9 +amplitude=0.001}]
} -result {1 1 1 1}

file delete -force $scratch
cleanupTests
