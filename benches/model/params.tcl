# Model parameters from the block runs, for benches/model/model.tcl

source [file join [file dirname [file dirname [file normalize [info script]]]] post wave.tcl]

namespace eval params {
    variable boltzmann 1.380649e-23
    variable steps {bias_pd csp_pd csn_pd fc tie trim_hold}
}

# Figures from a script's output, "name = number" lines; other lines are log
proc params::figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $figures $name]} {
            error "figure $name is printed twice"
        }
        dict set figures $name [wave::number $value "figure $name"]
    }
    return $figures
}

proc params::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name (has: [join [dict keys $figures] {, }])"
    }
    return [dict get $figures $name]
}

# Differential output over the RFIN pin, and the pin over the source EMF, at each AC point
proc params::ac_points {data} {
    set points {}
    foreach frequency [wave::column $data frequency] \
            outp [wave::phasors $data outp] outn [wave::phasors $data outn] \
            rfin [wave::phasors $data rfin] src [wave::phasors $data src] {
        set out [list [expr {[lindex $outp 0] - [lindex $outn 0]}] [expr {[lindex $outp 1] - [lindex $outn 1]}]]
        lappend points [list $frequency [wave::divide $out $rfin] [wave::divide $rfin $src]]
    }
    return $points
}

# Noise that the amplifier adds, referred to the RFIN pin (V^2/Hz), from the output density and
# the source resistor's share of it (V/rtHz) and the pin gain's magnitude
proc params::added_noise {onoise source gain} {
    if {$onoise <= 0 || $source < 0 || $gain <= 0} {
        error "noise densities must be positive and the gain above zero ($onoise, $source, $gain)"
    }
    set added [expr {$onoise ** 2 - $source ** 2}]
    if {$added <= 0} {
        error "the source resistor's noise ($source V/rtHz) is not below the whole output noise ($onoise V/rtHz)"
    }
    return [expr {$added / $gain ** 2}]
}

# Open-circuit amplitude of a source of available power dbm into rs ohms
proc params::emf_amplitude {dbm rs} {
    if {$rs <= 0} {
        error "source resistance $rs is not positive"
    }
    return [expr {sqrt(8.0 * $rs * 10.0 ** (($dbm - 30.0) / 10.0))}]
}

# Output swing of the model's limit z / (1 + (|z| / swing)^6)^(1/6) that takes a tone from the
# small-signal gain and the third-order squeeze at its pin amplitude down to the output amplitude
# measured; zero where the tone shows no more compression than the third-order term
proc params::output_swing {gain iip3_pin in_amplitude out_amplitude} {
    if {$gain <= 0 || $iip3_pin <= 0 || $in_amplitude <= 0 || $out_amplitude <= 0} {
        error "gain, IIP3 amplitude and tone amplitudes must be positive"
    }
    set squeeze [expr {1.0 / sqrt(1.0 + 2.0 * ($in_amplitude / $iip3_pin) ** 2)}]
    set expected [expr {$gain * $squeeze * $in_amplitude}]
    set ratio [expr {$out_amplitude / $expected}]
    if {$ratio >= 1.0} {
        return 0.0
    }
    return [expr {$expected / ($ratio ** -6 - 1.0) ** (1.0 / 6.0)}]
}

# The AC point at a frequency
proc params::point_at {points frequency} {
    foreach point $points {
        if {abs([lindex $point 0] - $frequency) <= 1e-9 * $frequency} {
            return $point
        }
    }
    error "no AC point at $frequency Hz"
}

# Magnitude of the match {frequency gain match} points at a frequency, linear between points
proc params::match_at {points frequency} {
    set previous ""
    foreach point $points {
        lassign $point f gain match
        set magnitude [wave::magnitude $match]
        if {abs($f - $frequency) <= 1e-9 * $frequency} {
            return $magnitude
        }
        if {$previous ne "" && $frequency > [lindex $previous 0] && $frequency < $f} {
            lassign $previous f0 m0
            return [expr {$m0 + ($magnitude - $m0) * ($frequency - $f0) / ($f - $f0)}]
        }
        set previous [list $f $magnitude]
    }
    error "$frequency Hz is outside the AC points"
}

# The last step at or before the settling time, as its index and the delay after it
proc params::settle_step {schedule settled} {
    variable steps
    set best -1
    foreach name $steps {
        if {![dict exists $schedule $name]} {
            error "the schedule has no step $name"
        }
    }
    for {set index 0} {$index < [llength $steps]} {incr index} {
        set time [dict get $schedule [lindex $steps $index]]
        if {$index > 0 && $time < [dict get $schedule [lindex $steps [expr {$index - 1}]]]} {
            error "step [lindex $steps $index] comes before the one ahead of it"
        }
        if {$time <= $settled} {
            set best $index
        }
    }
    if {$best < 0} {
        error "settled at $settled, before the first step"
    }
    return [list $best [expr {$settled - [dict get $schedule [lindex $steps $best]]}]]
}

# Step times from the model's schedule run, "step NAME TIME" lines and one "release TIME" line, in ns
proc params::schedule {text} {
    set schedule {}
    foreach line [split $text \n] {
        if {[regexp {^(step|release)\s+(\S+)(?:\s+(\S+))?$} [string trim $line] -> kind first second]} {
            if {$kind eq "release"} {
                set name release
                set value $first
            } else {
                set name $first
                set value $second
            }
            if {[dict exists $schedule $name]} {
                error "$name is given twice in the schedule"
            }
            dict set schedule $name [wave::number $value "schedule $name"]
        }
    }
    variable steps
    foreach name [concat $steps ready release] {
        if {![dict exists $schedule $name]} {
            error "the schedule has no $name"
        }
    }
    return $schedule
}

proc params::write {path corner points noise iip3_pin swing settle active} {
    set channel [open $path w]
    puts $channel "# iris_lna model parameters at $corner, written by benches/model/model.tcl"
    puts $channel "# point: frequency, pin gain re im, match re im, added pin noise V^2/Hz"
    foreach point $points density $noise {
        lassign $point frequency gain match
        puts $channel [format "point %.6e %.6e %.6e %.6e %.6e %.6e" $frequency {*}$gain {*}$match $density]
    }
    puts $channel [format "iip3_pin_v %.6e" $iip3_pin]
    puts $channel [format "swing_v %.6e" $swing]
    puts $channel [format "settle_step %d" [lindex $settle 0]]
    puts $channel [format "settle_after_ns %.4f" [lindex $settle 1]]
    puts $channel [format "active_ma %.6e" $active]
    close $channel
}

# Input level where the gain has fallen 1 dB below its value at the lowest level, linear between levels
proc params::p1db {levels gains} {
    if {[llength $levels] != [llength $gains] || [llength $levels] < 2} {
        error "levels and gains must be two equal lists of at least two"
    }
    set target [expr {[lindex $gains 0] - 1.0}]
    set previous_level ""
    foreach level $levels gain $gains {
        if {$previous_level ne "" && $level <= $previous_level} {
            error "levels must rise ($level after $previous_level)"
        }
        if {$gain <= $target} {
            if {$previous_level eq ""} {
                error "the gain is already 1 dB down at the lowest level"
            }
            return [expr {$previous_level + ($level - $previous_level) * ($previous_gain - $target) \
                    / ($previous_gain - $gain)}]
        }
        set previous_level $level
        set previous_gain $gain
    }
    error "the gain never falls 1 dB (lowest [lindex $gains end] dB at [lindex $levels end] dBm)"
}

# The lowest of {key value ...}, as {key value}
proc params::lowest {pairs} {
    if {[llength $pairs] < 2 || [llength $pairs] % 2} {
        error "no pairs to choose from"
    }
    set best ""
    foreach {key value} $pairs {
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    return $best
}

# Block runs: a deck with the corner's header and netlists, run by ngspice in dir
proc params::ngspice {dir header netlist name body} {
    set deck [file join $dir $name.sp]
    set channel [open $deck w]
    puts $channel "iris_lna model block run: $name"
    puts $channel ".include $header"
    puts $channel ".include $netlist"
    puts $channel ".include $::root/circuits/lna_analog.spice"
    puts $channel ".include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    puts $channel $body
    puts $channel ".end"
    close $channel
    puts "model: $name block run"
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck -o [file join $dir $name.log] 2>@1} message]
    cd $here
    if {$failed} {
        error "$name block run: $message"
    }
    set channel [open [file join $dir $name.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -line {^(Error|.*[Ff]atal|.*aborted).*$} $log line]} {
        error "$name block run: $line"
    }
}

# Each line of a run's output behind a bar, so that only a bench's own figures read as figures
proc params::echo {text} {
    foreach line [split $text \n] {
        puts "| $line"
    }
}

# A post script's figures
proc params::post {args} {
    puts "model: [file tail [lindex $args 0]]"
    set output [exec tclsh {*}$args 2>@1]
    echo $output
    return [figures $output]
}

proc params::compile {output} {
    set cells $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0 -s model_tb -o $output \
        $cells/primitives.v $cells/sky130_fd_sc_hd.v \
        {*}[lmap name {rtl/lna_seq_core.sv rtl/lna_seq.sv model/iris_lna_model.sv benches/model/model_tb.sv} {
            file join $::root $name
        }] 2>@1
}

proc params::model {binary args} {
    puts "model: model run [lindex $args 0]"
    set output [exec vvp -n $binary {*}$args 2>@1]
    echo $output
    return $output
}

# A block run of lna_analog with static controls in the RF fixture: the source lines, the analysis
# and the vectors that it writes to NAME.dat
proc params::static_run {dir header netlist name sources analysis vectors} {
    set fixture [file join $::root benches env]
    ngspice $dir $header $netlist $name "
$sources
.include $fixture/rf_env.spice
.include $fixture/analog_static.spice
.control
set num_threads=1
$analysis
set wr_singlescale
set wr_vecnames
wrdata $name.dat $vectors
.endc"
}

# Two tones of dbm each at f1 and f2, read after the bias drift as in the iip3 bench
proc params::two_tone {dir header netlist name f1 f2 dbm} {
    set emf [format %.6g [emf_amplitude $dbm 50]]
    static_run $dir $header $netlist $name "VTONE1 tone 0 dc 0 sin(0 $emf $f1)
VTONE2 src tone dc 0 sin(0 $emf $f2)" "save outp outn
tran 5p 400n 355n 5p" {v(outp) v(outn)}
    return [post [file join $::root benches post iip3.tcl] [file join $dir $name.dat] --pos v(outp) \
            --neg v(outn) --f1 $f1 --f2 $f2 --start 360e-9 --stop 400e-9 --pin-dbm $dbm --window hann]
}

# One tone of dbm at a frequency, and its gain from the pin
proc params::tone {dir header netlist name frequency dbm} {
    set emf [format %.6g [emf_amplitude $dbm 50]]
    static_run $dir $header $netlist $name "VSRC src 0 dc 0 sin(0 $emf $frequency)" "save rfin outp outn
tran 5p 340n 295n 5p" {v(rfin) v(outp) v(outn)}
    return [post [file join $::root benches post gain.tcl] [file join $dir $name.dat] --pos v(outp) \
            --neg v(outn) --in v(rfin) --frequency $frequency --start 300e-9 --stop 340e-9]
}
