# Tests of the sequencer's flow scripts and the power-down edge count

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set tclsh [info nameofexecutable]
source [file join $root flow figures.tcl]
source [file join $root flow spice_text.tcl]

set scratch [file join /tmp flow-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# the design that make build leaves
set built [file join $root build flow results sky130hd lna_seq base]

# Helpers

# Exit code and stdout of a command, stderr kept apart
proc run {args} {
    set errors [file join $::scratch stderr.txt]
    set code [catch {exec {*}$args 2> $errors} output]
    return [list $code $output]
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of the built design, changed by an OpenROAD script run on it
proc design_copy {name {script ""}} {
    set copy [file join $::scratch $name]
    file mkdir $copy
    foreach file {6_final.odb 6_final.spef} {
        file copy -force [file join $::built $file] $copy
    }
    if {$script ne ""} {
        set path [write_file $name.tcl "read_db [file join $copy 6_final.odb]\n$script\nwrite_db [file join $copy 6_final.odb]\n"]
        exec openroad -exit -no_init -no_splash -threads 1 $path 2>@1
    }
    return $copy
}

# A power-down record on a 0.1 ns grid: the clock toggles with the given period (0 holds it
# low), and each output steps at its own times.
proc logic_record {name clock_period steps} {
    set rows {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {1e-10 * $k}]
        set clock 0.01
        if {$clock_period > 0 && sin(2 * acos(-1) * $t / $clock_period + 0.3) > 0} {
            set clock 1.79
        }
        set row [list $t 1.8 $clock]
        foreach times $steps {
            set level 0.0
            foreach step $times {
                if {$t >= $step} {
                    set level [expr {1.8 - $level}]
                }
            }
            lappend row $level
        }
        lappend rows [join [lmap value $row {format %.9e $value}] " "]
    }
    return [write_file $name "time v(vddd) v(gclk) v(q1) v(q2)\n[join $rows \n]\n"]
}

set toggles [file join $root benches post toggles.tcl]
set toggle_arguments {--window 200e-9 400e-9 --vddd v(vddd) --clock v(gclk) --outputs {v(q1) v(q2)}}

# Figures passed between the scripts

test figures-read-known {the named figures among other lines} -body {
    figures::read "\[INFO\] start\nsetup_slack_ns = 9.2\nother = 3\n hold_slack_ns =-0.125 \nroute_violations = 0\n" \
        {setup_slack_ns hold_slack_ns route_violations}
} -result {setup_slack_ns 9.2 hold_slack_ns -0.125 route_violations 0}

test figures-read-bad {a missing, repeated or garbled figure fails} -body {
    set names {setup_slack_ns hold_slack_ns}
    list [catch {figures::read "setup_slack_ns = 1" $names}] \
        [catch {figures::read "setup_slack_ns = 1\nhold_slack_ns = 2\nhold_slack_ns = 3" $names}] \
        [catch {figures::read "setup_slack_ns = nan\nhold_slack_ns = 2" $names}] \
        [catch {figures::read "setup_slack_ns = 1.2.3\nhold_slack_ns = 2" $names}] \
        [catch {figures::read "" $names}]
} -result {1 1 1 1 1}

test figures-worst-orders {the worst of two corners in either order} -body {
    set slow {setup 1.5 hold 0.4 violations 0}
    set fast {setup 3.0 hold -0.2 violations 2}
    list [figures::worst setup [list $slow $fast] -min] [figures::worst setup [list $fast $slow] -min] \
        [figures::worst hold [list $slow $fast] -min] [figures::worst hold [list $fast $slow] -min] \
        [figures::worst violations [list $slow $fast] -max] [figures::worst violations [list $fast $slow] -max]
} -result {1.5 1.5 -0.2 -0.2 2 2}

# SPICE text

test spice-ports-known {ports across continuation lines, parameters left out} -body {
    spice_text::subckt_ports "* kit\n.subckt inv_1 A VGND VNB\n+ VPB VPWR Y\nX0 Y A VGND VNB nfet w=1\n.ends\n.SUBCKT res t1 t2 w=1 l=2\n.ends\n"
} -result {inv_1 {A VGND VNB VPB VPWR Y} res {t1 t2}}

test spice-ports-none {a library without subcircuits fails} -body {
    list [catch {spice_text::subckt_ports "* nothing here\nR1 a b 1k\n"}] [catch {spice_text::subckt_ports ".subckt lonely\n"}]
} -result {1 1}

test spice-node-names {escaped and bracketed net names become plain words} -body {
    list [spice_text::node {core.count\[0\]}] [spice_text::node clknet_0_core.gclk] [spice_text::node _27_] \
        [catch {spice_text::node {\[\]}}]
} -result {core_count_0_ clknet_0_core_gclk _27_ 1}

# Edges in power-down

test toggles-clock-running {ten clock periods in the window and one output step} -body {
    set record [logic_record running.txt 20e-9 {{} {250e-9}}]
    run $tclsh $toggles $record {*}$toggle_arguments
} -result [list 0 "gclk_toggles = 20\ngclk_swing_v = 1.78\nseq_output_toggles = 1"]

test toggles-clock-held {a held clock, and output edges before and inside the window} -body {
    set record [logic_record held.txt 0 {{100e-9 300e-9 350e-9} {150e-9}}]
    run $tclsh $toggles $record {*}$toggle_arguments
} -result [list 0 "gclk_toggles = 0\ngclk_swing_v = 0\nseq_output_toggles = 2"]

test toggles-outputs-swapped {the output count does not depend on the order of the columns} -body {
    set record [logic_record swapped.txt 0 {{150e-9} {100e-9 300e-9 350e-9}}]
    lindex [run $tclsh $toggles $record {*}$toggle_arguments] 1
} -result "gclk_toggles = 0\ngclk_swing_v = 0\nseq_output_toggles = 2"

test toggles-bad-input {a missing file or column, a garbled number and a window past the record fail} -body {
    set record [logic_record bad.txt 0 {{} {}}]
    set channel [open $record r]
    set lines [split [read $channel] \n]
    close $channel
    set garbled [write_file garbled.txt [join [lreplace $lines 3000 3000 "3e-7 1.8 nan 0 0"] \n]]
    list [lindex [run $tclsh $toggles [file join $scratch absent.txt] {*}$toggle_arguments] 0] \
        [lindex [run $tclsh $toggles $record {*}[lreplace $toggle_arguments 6 6 v(nothing)]] 0] \
        [lindex [run $tclsh $toggles $garbled {*}$toggle_arguments] 0] \
        [lindex [run $tclsh $toggles $record {*}[lreplace $toggle_arguments 1 2 300e-9 500e-9]] 0] \
        [lindex [run $tclsh $toggles $record --window 200e-9 400e-9 --vddd v(vddd)] 0]
} -result {1 1 1 1 1}

# Timing and routing of the built design

test timing-built {the built design gives each figure once, within its bounds} -body {
    lassign [run $tclsh [file join $root flow timing.tcl] $built] code output
    set values [figures::read $output {setup_slack_ns hold_slack_ns route_violations}]
    list $code [llength [split [string trim $output] \n]] [expr {[dict get $values setup_slack_ns] > 0}] \
        [expr {[dict get $values hold_slack_ns] > 0}] [dict get $values route_violations]
} -result {0 3 1 1 0}

test timing-route-marker {one violation marked in the design reads as one} -body {
    set copy [design_copy marked {
        set category [[ord::get_db_block] findMarkerCategory DRC]
        odb::dbMarker_create $category
    }]
    lassign [run $tclsh [file join $root flow timing.tcl] $copy] code output
    list $code [dict get [figures::read $output route_violations] route_violations]
} -result {0 1}

test timing-missing-parts {no design, no parasitics, no router result or no corner Liberty fails with no figure} -body {
    set no_spef [design_copy no_spef]
    file delete [file join $no_spef 6_final.spef]
    set no_route [design_copy no_route {
        odb::dbMarkerCategory_destroy [[ord::get_db_block] findMarkerCategory DRC]
    }]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch nokit]
    set no_corner [run $tclsh [file join $root flow timing.tcl] $built]
    set ::env(PDK_ROOT) $saved
    lmap result [list [run $tclsh [file join $root flow timing.tcl] [file join $scratch absent]] \
            [run $tclsh [file join $root flow timing.tcl] $no_spef] \
            [run $tclsh [file join $root flow timing.tcl] $no_route] $no_corner] {
        list [lindex $result 0] [regexp {_ns =|violations =} [lindex $result 1]]
    }
} -result {{1 0} {1 0} {1 0} {1 0}}

# The routed netlist

test spice-built {the generated subcircuit: title, pins, the clock gate on CLK and a wire load} -body {
    set output [file join $scratch routed.spice]
    lassign [run $tclsh [file join $root flow spice.tcl] $built $output] code
    set channel [open $output r]
    set text [read $channel]
    close $channel
    list $code [string match "* generated by flow/spice.tcl*" $text] \
        [regexp -line {^\.subckt lna_seq_routed clk rst_n pd bias_pd csp_pd csn_pd fc tie trim_hold ready VDDD VSS$} $text] \
        [regexp -line {^X\S+ clk \S+ VSS VSS VDDD VDDD \S+ sky130_fd_sc_hd__dlclkp_1$} $text] \
        [regexp -line {^C\d+ clk VSS [0-9.]+e-1[45]$} $text] \
        [regexp -nocase {tapvpwrvgnd|fill_} $text]
} -result {0 1 1 1 1 0}

test spice-missing-parasitics {no parasitics fails and leaves no netlist} -body {
    set no_spef [design_copy spice_no_spef]
    file delete [file join $no_spef 6_final.spef]
    set output [file join $scratch none.spice]
    list [lindex [run $tclsh [file join $root flow spice.tcl] $no_spef $output] 0] [file exists $output]
} -result {1 0}

file delete -force $scratch
cleanupTests
