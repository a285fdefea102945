# IIP3 over the band and compression at 1 GHz on the model, each corner with its own block runs,
# and at tt a few transistor runs beside the model's figures
#
#   tclsh benches/model/sweep.tcl [--reuse] OUT [CORNER ...]
#
# --reuse takes the block runs already in OUT and runs only the model and the transistor checks.

source [file join [file dirname [file normalize [info script]]] params.tcl]

proc corners_of {limits} {
    set channel [open $limits r]
    set lines [split [read $channel] \n]
    close $channel
    set corners {}
    set inside 0
    foreach line $lines {
        if {[string trim $line] eq "\[\[corner\]\]"} {
            set inside 1
        } elseif {[string match {\[*} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^name = "([A-Za-z0-9_]+)"$} $line -> name]} {
            lappend corners $name
        }
    }
    return $corners
}

proc write_csv {path header rows} {
    set channel [open $path w]
    puts $channel [join $header ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel
}

wave::main sweep {
    set ::root [pwd]
    set reuse [expr {[lindex $argv 0] eq "--reuse"}]
    if {$reuse} {
        set argv [lrange $argv 1 end]
    }
    if {[llength $argv] < 1} {
        error "usage: sweep.tcl \[--reuse\] OUT \[CORNER ...\]"
    }
    set out [file normalize [lindex $argv 0]]
    set corners [lrange $argv 1 end]
    if {$corners eq ""} {
        set corners [corners_of signoff/iris_lna.limits.toml]
    }
    if {$corners eq ""} {
        error "no corners"
    }
    file mkdir $out

    # the model bench at every corner, side by side, one ngspice thread each
    set running {}
    foreach corner [expr {$reuse ? {} : $corners}] {
        file delete -force [file join $out $corner]
        lappend running $corner [open [list | signoff sim signoff/iris_lna.toml model --corner $corner \
                --out [file join $out $corner] 2>@1] r]
    }
    set failed {}
    foreach {corner channel} $running {
        set log [open [file join $out $corner.log] w]
        puts -nonewline $log [read $channel]
        close $log
        if {[catch {close $channel}]} {
            lappend failed $corner
        }
    }

    set binary [file join $out model_tb.vvp]
    params::compile $binary
    set band_rows {}
    set compression_rows {}
    set summary {}
    foreach corner $corners {
        set params [file join $out $corner spec model $corner model.params]
        if {$corner in $failed || ![file isfile $params]} {
            lappend summary [list $corner "the model bench failed, see [file join $out $corner.log]"]
            continue
        }

        set pairs {}
        foreach line [split [params::model $binary +mode=band +model_params=$params \
                +first=0.45e9 +last=1.95e9 +step=0.1e9] \n] {
            if {[regexp {^band (\S+) (\S+) (\S+)$} $line -> carrier low high]} {
                set worst [expr {min([wave::number $low band], [wave::number $high band])}]
                lappend band_rows [list $corner $carrier $low $high]
                lappend pairs $carrier $worst
            }
        }
        lassign [params::lowest $pairs] worst_carrier worst_iip3

        set levels {}
        set gains {}
        foreach line [split [params::model $binary +mode=compression +model_params=$params \
                +first=-40 +last=10 +step=1 +carrier=1e9] \n] {
            if {[regexp {^compression (\S+) (\S+) (\S+)$} $line -> level amplitude gain]} {
                lappend compression_rows [list $corner $level $gain]
                lappend levels [wave::number $level compression]
                lappend gains [wave::number $gain compression]
            }
        }
        if {[catch {params::p1db $levels $gains} p1db]} {
            set p1db "none ($p1db)"
        } else {
            set p1db [format "%.2f dBm" $p1db]
        }
        lappend summary [list $corner [format "lowest IIP3 %.2f dBm at %.2f GHz, %s; input P1dB at 1 GHz %s" \
                $worst_iip3 [expr {$worst_carrier / 1e9}] [expr {$worst_iip3 >= -12 ? "meets -12 dBm" : "misses -12 dBm"}] \
                $p1db]]
    }
    write_csv [file join $out band.csv] {corner carrier_hz iip3_low_dbm iip3_high_dbm} $band_rows
    write_csv [file join $out compression.csv] {corner pin_dbm gain_db} $compression_rows

    # transistors at tt beside the model: two tones near the band's ends, one tone at four levels
    set check_rows {}
    set run [file join $out tt spec model tt]
    if {"tt" in $corners && [file isfile [file join $run model.params]]} {
        set jobs {}
        foreach carrier {0.55e9 1.85e9} {
            lappend jobs [list two_[expr {round($carrier / 1e7)}] $carrier two_tone \
                    [list [expr {$carrier - 50e6}] [expr {$carrier + 50e6}] -30] iip3_dbm]
        }
        foreach level {-20 -10 -5 0} {
            lappend jobs [list tone_[string map {- m} $level] $level tone [list 1e9 $level] gain_db]
        }

        # the six runs side by side, through this script in a child each
        set children {}
        foreach job $jobs {
            lassign $job name x command arguments figure
            set script [file join $out $name.tcl]
            set channel [open $script w]
            puts $channel [list source [file join $::root benches model params.tcl]]
            puts $channel [list set ::root $::root]
            puts $channel [list params::$command $run [file join $run header.spice] [file join $run cells.spice] \
                    $name {*}$arguments]
            close $channel
            lappend children $job [open [list | tclsh $script 2>@1] r]
        }
        foreach {job channel} $children {
            lassign $job name x command arguments figure
            set output [read $channel]
            if {[catch {close $channel} message]} {
                lappend summary [list tt "transistor run $name failed: $message"]
                continue
            }
            set transistor [params::figure [params::figures [string map {"| " ""} $output]] $figure]
            set model ""
            if {[string match two_* $name]} {
                foreach row $band_rows {
                    if {[lindex $row 0] eq "tt" && abs([lindex $row 1] - $x) < 1e6} {
                        set model [expr {min([lindex $row 2], [lindex $row 3])}]
                    }
                }
                lappend check_rows [list iip3_dbm $x $transistor $model]
            } else {
                foreach row $compression_rows {
                    if {[lindex $row 0] eq "tt" && abs([lindex $row 1] - $x) < 1e-6} {
                        set model [lindex $row 2]
                    }
                }
                lappend check_rows [list gain_db $x $transistor $model]
            }
            if {$model eq ""} {
                error "no model figure at $x for transistor run $name"
            }
        }
        write_csv [file join $out check.csv] {figure at transistor model} $check_rows
    }

    set lines [concat [lmap row $summary {join $row ": "}] \
            [lmap row $check_rows {format "tt check: %s at %s, transistors %.2f, model %.2f" {*}$row}]]
    set channel [open [file join $out summary.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
    if {$failed ne ""} {
        error "the model bench failed at $failed"
    }
    if {"tt" in $corners && [llength $check_rows] != 6} {
        error "[expr {6 - [llength $check_rows]}] of the six transistor runs at tt failed"
    }
}
