# Gate resistance of the RF devices: the drawn feed from each gate pin to its fingers, and the
# extracted netlist with that feed and each finger's poly added

namespace eval gate {
    # the kit's Magic technology file, extract section: ohms a square and ohms a cut
    variable sheet {poly 48.2 li 12.8 m1 0.125 m2 0.125 m3 0.047 m4 0.047 m5 0.029}
    variable cut {licon 152.0 mcon 9.3 via1 4.5 via2 3.41 via3 3.41 via4 0.38}

    # Below this length the kit's generator contacts each finger at one end only
    variable one_end_below 0.26

    # The generator's poly contact: a 0.17 um licon in a pad 0.08 um larger on every side
    variable contact_size 0.17
    variable poly_surround 0.08

    variable devices {}
    variable elements {}
}

# One finger contacted at one end: the gate poly as a distributed line, W/(3L) squares; the
# neck of width L from the channel's edge to the contact pad, whose centre is reach um out; the
# pad's poly around the licon; and the licon and the mcon above it
proc gate::finger_ohm {width length reach} {
    variable sheet
    variable cut
    variable one_end_below
    variable contact_size
    variable poly_surround
    foreach value [list $width $length $reach] {
        if {![string is double -strict $value] || $value <= 0} {
            error "finger W = $width, L = $length, contact reach $reach: not positive lengths"
        }
    }
    if {$length >= $one_end_below} {
        error "a finger of L = $length um is contacted at both ends, which the feed does not model"
    }
    set pad [expr {$contact_size + 2 * $poly_surround}]
    if {$reach < $pad / 2.0} {
        error "a contact centre $reach um from the channel overlaps it (pad $pad um)"
    }
    set squares [expr {$width / (3.0 * $length) + ($reach - $pad / 2.0) / $length + $poly_surround / $pad}]
    return [expr {[dict get $sheet poly] * $squares + [dict get $cut licon] + [dict get $cut mcon]}]
}

# Drawing side: the layout script describes each feed as it draws it

# An RF device: its gate net, model and finger, and how far out the generator puts each
# finger's poly contact
proc gate::device {name gate model width length reach} {
    variable devices
    if {[dict exists $devices $name]} {
        error "device $name is described twice"
    }
    finger_ohm $width $length $reach
    dict set devices $name [list $gate $model $width $length $reach]
}

proc gate::element {device args} {
    variable devices
    variable elements
    if {![dict exists $devices $device]} {
        error "no device $device"
    }
    lappend elements [list $device {*}$args]
}

# Metal from node to node, length and width in um
proc gate::wire {device from to layer length width} {
    variable sheet
    if {![dict exists $sheet $layer] || $layer eq "poly"} {
        error "wire of $device on $layer: not a metal layer"
    }
    if {$length <= 0 || $width <= 0} {
        error "wire of $device from $from to $to: length $length and width $width must be positive"
    }
    element $device wire $from $to $layer $length $width
}

# Cuts of one via layer in parallel
proc gate::via {device from to layer cuts} {
    variable cut
    if {![dict exists $cut $layer] || $layer eq "licon"} {
        error "via of $device on $layer: not a via layer"
    }
    if {![string is integer -strict $cuts] || $cuts < 1} {
        error "via of $device from $from to $to: $cuts cuts"
    }
    element $device via $from $to $layer $cuts
}

proc gate::fingers {device node count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "fingers of $device on $node: count $count"
    }
    element $device fingers $node $count
}

# A bar fed at its centre from node feed, with taps finger contacts at pitch um along it
proc gate::bar {device feed name taps pitch width {layer m1}} {
    variable sheet
    if {![string is integer -strict $taps] || $taps < 1 || $pitch <= 0 || $width <= 0} {
        error "bar $name of $device: $taps taps at $pitch um, $width um wide"
    }
    if {![dict exists $sheet $layer] || $layer eq "poly"} {
        error "bar $name of $device on $layer: not a metal layer"
    }
    element $device bar $feed $name $taps $pitch $width $layer
}

# A bar's wires from its feed out to each tap, and a finger from each tap, as {node node ohms};
# the taps are nodes name.0 to name.(taps-1), the fingers' gates name.K.finger
proc gate::bar_edges {feed name taps pitch width layer finger} {
    set middle [expr {($taps - 1) / 2.0}]
    set segment [element_ohm wire $layer $pitch $width]
    set edges {}
    for {set k 0} {$k < $taps} {incr k} {
        lappend edges [list $name.$k $name.$k.finger $finger]
        if {$k > 0 && $k - 1 >= $middle} {
            lappend edges [list $name.[expr {$k - 1}] $name.$k $segment]
        } elseif {$k + 1 <= $middle} {
            lappend edges [list $name.[expr {$k + 1}] $name.$k $segment]
        }
    }
    if {$taps % 2} {
        lappend edges [list $feed $name.[expr {int($middle)}] [element_ohm wire $layer [expr {$width / 2.0}] $width]]
    } else {
        foreach k [list [expr {$taps / 2 - 1}] [expr {$taps / 2}]] {
            lappend edges [list $feed $name.$k [element_ohm wire $layer [expr {$pitch / 2.0}] $width]]
        }
    }
    return $edges
}

proc gate::write {path} {
    variable devices
    variable elements
    set channel [open $path w]
    puts $channel "# RF gate feeds, written by layout/lna_core.tcl through layout/gate.tcl"
    dict for {name value} $devices {
        puts $channel "device $name $value"
    }
    foreach element $elements {
        puts $channel [concat [lindex $element 1] [lindex $element 0] [lrange $element 2 end]]
    }
    close $channel
}

# Reading side

# Feed file lines into {devices elements}, each line checked as the drawing side checks it
proc gate::read_feeds {text} {
    variable devices
    variable elements
    set devices {}
    set elements {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        # words of each kind, and which of them are numbers
        set shape {device {7 {4 5 6}} wire {7 {5 6}} via {6 5} fingers {4 3} bar {7 {4 5 6}}}
        if {[catch {llength $line} count] || ![dict exists $shape [lindex $line 0]]
                || ($count != [lindex [dict get $shape [lindex $line 0]] 0]
                    && !([lindex $line 0] eq "bar" && $count == 8))} {
            error "feed line $number is not a device, wire, via, bar or fingers line: $line"
        }
        foreach index [lindex [dict get $shape [lindex $line 0]] 1] {
            if {![string is double -strict [lindex $line $index]]} {
                error "feed line $number: [lindex $line $index] is not a number"
            }
        }
        if {[catch {[lindex $line 0] {*}[lrange $line 1 end]} message]} {
            error "feed line $number: $message"
        }
    }
    if {[dict size $devices] == 0} {
        error "the feed file describes no device"
    }
    return [list $devices $elements]
}

# Resistance of a wire or via element
proc gate::element_ohm {kind layer a b} {
    variable sheet
    variable cut
    if {$kind eq "wire"} {
        return [expr {[dict get $sheet $layer] * $a / $b}]
    }
    return [expr {[dict get $cut $layer] / double($a)}]
}

# Effective series resistance of a resistor tree driven at root, whose leaves carry weights
# (their gate capacitance): the sum over resistors of R (downstream weight / total)^2, so that
# a distributed line fed at one end reads R/3, and N equal fingers in parallel read R/N.
# edges is a list of {node node ohms}, leaves a dict of node -> weight.
proc gate::tree_ohm {root edges leaves} {
    set neighbours {}
    foreach edge $edges {
        lassign $edge a b ohms
        dict lappend neighbours $a [list $b $ohms]
        dict lappend neighbours $b [list $a $ohms]
    }
    set order [list $root]
    set parent [dict create $root ""]
    set up [dict create $root 0.0]
    for {set i 0} {$i < [llength $order]} {incr i} {
        set node [lindex $order $i]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach pair [dict get $neighbours $node] {
            lassign $pair next ohms
            if {$next eq [dict get $parent $node]} {
                continue
            }
            if {[dict exists $parent $next]} {
                error "the network from $root has a loop at $next"
            }
            dict set parent $next $node
            dict set up $next $ohms
            lappend order $next
        }
    }
    if {[llength $order] - 1 != [llength $edges]} {
        error "the network from $root is not one tree: [llength $edges] resistors, [llength $order] nodes reached"
    }
    set total 0.0
    dict for {leaf weight} $leaves {
        if {![dict exists $parent $leaf]} {
            error "finger node $leaf is not reached from $root"
        }
        set total [expr {$total + $weight}]
    }
    if {$total <= 0} {
        error "no finger on the network from $root"
    }
    set down {}
    foreach node $order {
        dict set down $node [expr {[dict exists $leaves $node] ? [dict get $leaves $node] : 0.0}]
    }
    set sum 0.0
    foreach node [lreverse [lrange $order 1 end]] {
        set share [expr {[dict get $down $node] / $total}]
        set sum [expr {$sum + [dict get $up $node] * $share * $share}]
        set above [dict get $parent $node]
        dict set down $above [expr {[dict get $down $above] + [dict get $down $node]}]
    }
    return $sum
}

# One device's feed as the wires and vias between its nodes, {node node ohms}, and its groups of
# fingers, {node count ohms}: each bar's fingers, or those on one node, behind their first-order
# equivalent, so that the group's gate resistance is exactly its share of the device's. Each bar
# is checked as a tree with its fingers.
proc gate::feed_groups {devices elements name} {
    lassign [dict get $devices $name] gate model width length reach
    set finger [finger_ohm $width $length $reach]
    set edges {}
    set groups {}
    foreach element $elements {
        set rest [lassign $element device kind]
        if {$device ne $name} {
            continue
        }
        switch $kind {
            wire {
                lassign $rest from to layer wire_length wire_width
                lappend edges [list $from $to [element_ohm wire $layer $wire_length $wire_width]]
            }
            via {
                lassign $rest from to layer cuts
                lappend edges [list $from $to [element_ohm via $layer $cuts 0]]
            }
            fingers {
                lassign $rest node count
                lappend groups [list $node $count [expr {$finger / $count}]]
            }
            bar {
                lassign $rest feed bar taps pitch bar_width layer
                set bar_tree [bar_edges $feed $bar $taps $pitch $bar_width $layer $finger]
                set weights {}
                for {set k 0} {$k < $taps} {incr k} {
                    dict set weights $bar.$k.finger 1.0
                }
                lappend groups [list $feed $taps [tree_ohm $feed $bar_tree $weights]]
            }
        }
    }
    if {[llength $groups] == 0} {
        error "device $name has no fingers"
    }
    return [list $edges $groups]
}

# A device's gate resistance from its feed description, every finger alike
proc gate::device_ohm {devices elements name} {
    lassign [feed_groups $devices $elements $name] edges groups
    set weights {}
    set index 0
    foreach group $groups {
        lassign $group node count ohms
        lappend edges [list $node group[incr index] $ohms]
        dict set weights group$index $count
    }
    return [tree_ohm [lindex [dict get $devices $name] 0] $edges $weights]
}

# Value of a "key=value" parameter on a netlist line
proc gate::parameter {line key} {
    if {![regexp "(?:^|\\s)$key=(\\S+)" $line -> value] || ![string is double -strict $value]} {
        error "cannot read $key= in netlist line: $line"
    }
    return $value
}

# One device line named name on gate net gate for fingers in parallel: the first finger's
# terminals and size, widths and junction geometry summed, each finger's drain and source sides
# taken as they face the first's
proc gate::merge {name gate lines} {
    lassign [regexp -all -inline {\S+} [lindex $lines 0]] - drain - source bulk model
    set sums {w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0}
    foreach line $lines {
        lassign [regexp -all -inline {\S+} $line] - d - s b
        if {$b ne $bulk} {
            error "fingers of one group on two bulk nets: $line"
        }
        if {$d eq $drain && $s eq $source} {
            set sides {ad ad as as pd pd ps ps}
        } elseif {$d eq $source && $s eq $drain} {
            set sides {ad as as ad pd ps ps pd}
        } else {
            error "fingers of one group on other drain and source nets: $line"
        }
        foreach {key onto} $sides {
            dict set sums $onto [expr {[dict get $sums $onto] + [parameter $line $key]}]
        }
        dict set sums w [expr {[dict get $sums w] + [parameter $line w]}]
    }
    return [format "%s %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
            $name $drain $gate $source $bulk $model [dict get $sums w] [parameter [lindex $lines 0] l] \
            [llength $lines] [dict get $sums ad] [dict get $sums as] [dict get $sums pd] [dict get $sums ps]]
}

# Magic's netlist with each described device's feed. The device's fingers (its model, its gate
# net) are taken in the netlist's order into its groups, each group one device line behind its
# equivalent resistor, and the feed's wires and vias become resistors from the gate net.
proc gate::add {netlist feeds} {
    lassign [read_feeds $feeds] devices elements
    set lines [netlist_lines $netlist]
    set added {}
    dict for {name value} $devices {
        lassign $value gate model width length
        lassign [feed_groups $devices $elements $name] edges groups
        set fingers {}
        set kept {}
        foreach line $lines {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] > 5 && [string match {[Xx]*} [lindex $words 0]]
                    && [lindex $words 5] eq $model && [lindex $words 2] eq $gate} {
                set finger_width [parameter $line w]
                set finger_length [parameter $line l]
                if {abs($finger_width - $width) > 0.01 * $width || abs($finger_length - $length) > 0.01 * $length} {
                    error "$name: netlist finger W = $finger_width, L = $finger_length, drawn W = $width, L = $length"
                }
                lappend fingers $line
            } else {
                lappend kept $line
            }
        }
        set lines $kept
        set needed [tcl::mathop::+ {*}[lmap group $groups {lindex $group 1}]]
        if {[llength $fingers] != $needed} {
            error "$name: the netlist has [llength $fingers] fingers of $model on $gate, the feed $needed"
        }
        set count 0
        foreach edge $edges {
            lassign $edge a b ohms
            lappend added [format "Rg_%s_%d %s %s %.6g" $name [incr count] [node $gate $a] [node $gate $b] $ohms]
        }
        set taken 0
        set index 0
        foreach group $groups {
            lassign $group node size ohms
            set leaf [node $gate group[incr index]]
            lappend added [format "Rg_%s_%d %s %s %.6g" $name [incr count] [node $gate $node] $leaf $ohms]
            lappend added [merge Xg_${name}_$index $leaf [lrange $fingers $taken [expr {$taken + $size - 1}]]]
            incr taken $size
        }
    }
    set ends [lsearch -all -regexp $lines {^\s*\.ends}]
    if {[llength $ends] != 1} {
        error "the netlist holds [llength $ends] subcircuits, not one"
    }
    set end [lindex $ends 0]
    return [join [concat [lrange $lines 0 [expr {$end - 1}]] $added [lrange $lines $end end]] \n]
}

# A netlist's lines with continuation lines joined
proc gate::netlist_lines {netlist} {
    split [string map {"\n+" " "} $netlist] \n
}

# Netlist name of a feed node: the gate net itself, or a name under it
proc gate::node {gate node} {
    if {$node eq $gate} {
        return $gate
    }
    return ${gate}__[regsub -all {[^A-Za-z0-9_]} $node _]
}

# The feeds' resistors of a netlist, by device: {device {{node node ohms} ...}}
proc gate::feed_resistors {lines} {
    set resistors {}
    foreach line $lines {
        if {[regexp {^Rg_(\S+)_\d+\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> device a b ohms]} {
            if {![string is double -strict $ohms] || $ohms <= 0} {
                error "cannot read the value of feed resistor: $line"
            }
            dict lappend resistors $device [list $a $b $ohms]
        } elseif {[string match Rg_* $line]} {
            error "cannot read feed resistor: $line"
        }
    }
    return $resistors
}

# A netlist's lines, continuations joined, and its feeds' resistors; a netlist without feeds fails
proc gate::feed_lines {netlist} {
    set lines [netlist_lines $netlist]
    set resistors [feed_resistors $lines]
    if {[dict size $resistors] == 0} {
        error "the netlist has no gate feed"
    }
    return [list $lines $resistors]
}

# Each device's gate resistance in a netlist with feeds, the fingers weighted by W L
proc gate::netlist_ohms {netlist} {
    lassign [feed_lines $netlist] lines resistors
    set gates {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] > 5 && [string match {[Xx]*} [lindex $words 0]]
                && [regexp {__(n|p)fet_} [lindex $words 5]]} {
            dict lappend gates [lindex $words 2] [expr {[parameter $line w] * [parameter $line l]}]
        }
    }
    set result {}
    dict for {device edges} $resistors {
        set roots {}
        set leaves {}
        foreach edge $edges {
            foreach node [lrange $edge 0 1] {
                if {[string first __ $node] < 0} {
                    dict set roots $node 1
                } elseif {[dict exists $gates $node]} {
                    dict set leaves $node [tcl::mathop::+ {*}[dict get $gates $node]]
                }
            }
        }
        if {[dict size $roots] != 1} {
            error "the feed of $device reaches [dict size $roots] gate nets: [dict keys $roots]"
        }
        dict set result $device [tree_ohm [lindex [dict keys $roots] 0] $edges $leaves]
    }
    return $result
}

# The netlist with every feed taken out, each finger back on its device's gate net
proc gate::strip {netlist} {
    lassign [feed_lines $netlist] lines resistors
    set map {}
    dict for {device edges} $resistors {
        foreach edge $edges {
            foreach node [lrange $edge 0 1] {
                if {[regexp {^(.+?)__} $node -> root]} {
                    dict set map $node $root
                }
            }
        }
    }
    set kept {}
    foreach line $lines {
        if {[string match Rg_* $line]} {
            continue
        }
        if {[string match {[Xx]*} $line]} {
            set words [regexp -all -inline {\S+} $line]
            set line [join [lmap word $words {expr {[dict exists $map $word] ? [dict get $map $word] : $word}}] " "]
        }
        lappend kept $line
    }
    return [join $kept \n]
}

proc gate::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc gate::spill {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# tclsh layout/gate.tcl add MAGIC_NETLIST FEEDS OUT, or strip IN OUT
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            add {
                if {[llength $argv] != 4} {
                    error "usage: gate.tcl add MAGIC_NETLIST FEEDS OUT"
                }
                lassign $argv - netlist feeds out
                set text [gate::add [gate::slurp $netlist] [gate::slurp $feeds]]
                set text [regsub {^\* [^\n]*} $text "* lna_core, extracted by Magic, with the RF gate feeds of layout/gate.tcl"]
                gate::spill $out $text\n
                dict for {device ohms} [gate::netlist_ohms $text] {
                    puts [format "gate resistance of %s: %.2f ohm" $device $ohms]
                }
            }
            strip {
                if {[llength $argv] != 3} {
                    error "usage: gate.tcl strip IN OUT"
                }
                lassign $argv - in out
                gate::spill $out [gate::strip [gate::slurp $in]]\n
            }
            default {
                error "usage: gate.tcl add MAGIC_NETLIST FEEDS OUT | strip IN OUT"
            }
        }
    } message]} {
        puts stderr "gate.tcl: $message"
        exit 1
    }
}
