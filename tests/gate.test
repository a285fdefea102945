# Tests of the gate feed writer in layout/gate.tcl on small netlists and feeds

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set tclsh [info nameofexecutable]
source [file join $root layout gate.tcl]

set scratch [file join /tmp gate-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A netlist as Magic writes it: three GN fingers, a dummy on VSSCS and a switch on GN's other side
set magic {* lna_core, extracted by Magic
.subckt lna_core OUTN GN VSSCS VSS
X0 OUTN gn VSSCS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X1 VSSCS gn OUTN VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.0 as=0.7 ps=5.0 w=2 l=0.15
X2 VSSCS VSSCS VSSCS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=0.15
X3 OUTN gn VSSCS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58
+ w=2 l=0.15
X4 gn TH VBN VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
C0 gn VSS 1e-15
.ends lna_core
}

# Two fingers on a short bar and one on the strap itself
set feeds {# test feed
device m_csn gn sky130_fd_pr__nfet_01v8 2 0.15 0.275
via m_csn gn stack via2 4
wire m_csn stack bar m4 10 1
bar m_csn bar row 2 0.96 1.0
fingers m_csn stack 1
}

test finger-known {2 um fingers at L = 0.15 um: 214.2 ohm of gate poly, a neck of 35.3 (NMOS) or
        49.8 (PMOS), 11.7 of pad, 152 of licon and 9.3 of mcon} -body {
    list [near [gate::finger_ohm 2 0.15 0.275] 422.55 0.05] [near [gate::finger_ohm 2 0.15 0.32] 436.97 0.05]
} -result {1 1}

test finger-wide {twenty 12.5 um fingers, as M_CSN was drawn before} -body {
    near [expr {[gate::finger_ohm 12.5 0.15 0.275] / 20}] 77.36 0.02
} -result 1

test finger-bad {a garbled size, a contact over the channel and a finger contacted at both ends fail} -body {
    list [catch {gate::finger_ohm 2u 0.15 0.275}] [catch {gate::finger_ohm 2 0.15 0.1}] \
        [catch {gate::finger_ohm 2 0.5 0.275} message] $message
} -result {1 1 1 {a finger of L = 0.5 um is contacted at both ends, which the feed does not model}}

test tree-parallel {N equal fingers on one node read R/N} -body {
    set edges {}
    set leaves {}
    for {set k 0} {$k < 8} {incr k} {
        lappend edges [list gate f$k 80.0]
        dict set leaves f$k 1.0
    }
    near [gate::tree_ohm gate $edges $leaves] 10.0 1e-9
} -result 1

test tree-line {a line fed at one end reads a third of its resistance, a bar fed at its centre a twelfth} -body {
    set end {}
    set leaves {}
    set previous gate
    for {set k 0} {$k < 400} {incr k} {
        lappend end [list $previous n$k [expr {1.0 / 400}]]
        dict set leaves n$k 1.0
        set previous n$k
    }
    set weights {}
    for {set k 0} {$k < 400} {incr k} {
        dict set weights bar.$k.finger 1.0
    }
    set centre [gate::tree_ohm gate [gate::bar_edges gate bar 400 0.0025 1.0 m1 1e-12] $weights]
    list [near [gate::tree_ohm gate $end $leaves] [expr {1.0 / 3}] 0.003] [near $centre [expr {0.125 / 12}] 0.0005]
} -result {1 1}

test tree-weights {a heavier finger draws more of the shared path} -body {
    set edges {{gate a 10.0} {a f0 100.0} {gate f1 100.0}}
    list [near [gate::tree_ohm gate $edges {f0 1.0 f1 1.0}] [expr {10 * 0.25 + 50}] 1e-9] \
        [near [gate::tree_ohm gate $edges {f0 3.0 f1 1.0}] [expr {10 * 0.5625 + 100 * (0.5625 + 0.0625)}] 1e-9]
} -result {1 1}

test tree-bad {a loop, a second part and an unreached finger fail} -body {
    list [catch {gate::tree_ohm g {{g a 1} {a b 1} {b g 1} {b f 1}} {f 1}}] \
        [catch {gate::tree_ohm g {{g f 1} {x y 1}} {f 1}}] \
        [catch {gate::tree_ohm g {{g f 1}} {f 1 h 1}}]
} -result {1 1 1}

test add-known {the fingers grouped behind the feed, the dummy and the switch left alone} -body {
    set text [gate::add $magic $feeds]
    set finger [gate::finger_ohm 2 0.15 0.275]
    set stack [expr {3.41 / 4}]
    set strap [expr {0.047 * 10}]
    set half [expr {0.125 * 0.48}]
    # the strap finger alone, and the two bar fingers behind the strap
    set expected [expr {$stack + $strap * 4 / 9.0 + ($half + $finger) * 2 / 9.0 + $finger / 9.0}]
    set ohms [dict get [gate::netlist_ohms $text] m_csn]
    list [regexp -all -line {^Rg_m_csn_\d+ } $text] \
        [regexp -all -line {^Xg_m_csn_\d \S+ gn__group\d \S+ \S+ sky130_fd_pr__nfet_01v8 } $text] \
        [regexp -all -line {^X[0-9]+ \S+ gn } $text] \
        [regexp -line {^X2 VSSCS VSSCS VSSCS } $text] [regexp -line {^X4 gn TH VBN } $text] \
        [near $ohms $expected 0.01] [near $ohms 141.93 0.05]
} -result {4 2 0 1 1 1 1}

test add-merged {two fingers facing opposite ways merge with each side's junction on its own net} -body {
    set text [gate::add $magic $feeds]
    regexp -line {^Xg_m_csn_1 (\S+) \S+ (\S+) VSS \S+ (.*)$} $text -> drain source parameters
    list $drain $source $parameters
} -result {OUTN VSSCS {w=4 l=0.15 nf=2 ad=1.28 as=1.08 pd=9.58 ps=8.58}}

test merge-other-nets {fingers of one group on other drain and source nets fail} -body {
    catch {gate::merge Xg gn__group1 {"X0 OUTN gn VSSCS VSS m ad=1 as=1 pd=1 ps=1 w=2 l=0.15"
        "X1 OUTP gn VSSCS VSS m ad=1 as=1 pd=1 ps=1 w=2 l=0.15"}} message
    set message
} -result {fingers of one group on other drain and source nets: X1 OUTP gn VSSCS VSS m ad=1 as=1 pd=1 ps=1 w=2 l=0.15}

test strip-restores {taking the feeds out puts every device back on its gate net} -body {
    set stripped [gate::strip [gate::add $magic $feeds]]
    set widths [lmap line [regexp -all -inline -line {^Xg_\S+ \S+ gn .*$} $stripped] {gate::parameter $line w}]
    list [regexp -all {Rg_|gn__} $stripped] [tcl::mathop::+ {*}$widths]
} -result {0 6}

test add-unreadable {a finger line without its width fails} -body {
    set broken [string map {"w=2 l=0.15\nX1" "l=0.15\nX1"} $magic]
    list [catch {gate::add $broken $feeds} message] [string match "cannot read w=*" $message]
} -result {1 1}

test add-count {a feed with more or fewer contacts than the netlist's fingers fails} -body {
    list [catch {gate::add $magic [string map {"fingers m_csn stack 1" "fingers m_csn stack 2"} $feeds]} first] \
        [catch {gate::add $magic [string map {"fingers m_csn stack 1\n" ""} $feeds]} second] \
        [string match "*has 3 fingers*the feed 2" $second]
} -result {1 1 1}

test add-drawn-size {a netlist finger of another width than drawn fails} -body {
    catch {gate::add $magic [string map {"nfet_01v8 2 0.15" "nfet_01v8 4 0.15"} $feeds]}
} -result 1

test feeds-garbled {a garbled feed line, an unknown layer and an empty file fail} -body {
    list [catch {gate::read_feeds "device m_csn gn"}] \
        [catch {gate::read_feeds [string map {"m4 10 1" "m4 ten 1"} $feeds]}] \
        [catch {gate::read_feeds [string map {"m4 10" "poly 10"} $feeds]}] \
        [catch {gate::read_feeds "# nothing\n"}]
} -result {1 1 1 1}

test write-read {a written feed file reads back to the same gate resistance} -body {
    lassign [gate::read_feeds $feeds] devices elements
    set before [gate::device_ohm $devices $elements m_csn]
    gate::write [file join $scratch feeds]
    lassign [gate::read_feeds [gate::slurp [file join $scratch feeds]]] devices elements
    near [gate::device_ohm $devices $elements m_csn] $before 1e-9
} -result 1

test command-missing {the command fails on a missing file and writes nothing} -body {
    set out [file join $scratch out.spice]
    list [catch {exec $tclsh [file join $root layout gate.tcl] add [file join $scratch none.spice] \
            [file join $scratch feeds] $out 2>@1}] [file exists $out]
} -result {1 0}

file delete -force $scratch
cleanupTests
