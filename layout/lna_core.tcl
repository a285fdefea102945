# lna_core layout, drawn with the kit's device generators

# Sizes
set cs_length 0.15
set rf_finger 2
# Channel edge to a finger's poly contact centre, as the kit's generator
# draws each device at this length
set contact_reach {nfet_01v8 0.275 pfet_01v8 0.32}
set csn_row_fingers 24
set csp_row_fingers 44
set cs_rows 5
set cg_fingers 30
set row_pitch 3.6
set bar_width 1.0
set cs_feed_width 4.0
set cg_feed_width 3.0
set out_finger 10
set outn_fingers 2
set outp_fingers 4
set outp_length 0.35
set bn_switch_width 5
set bn_switch_length 0.5
set bn_switch_fingers 6
set bp_switch_width 5
set unit_width 5.73
set unit_length 0.9
set r_bn_length 20
set r_bp_length 12
set c_trim_side 15
set c_bg_unit 20
set c_cn_unit 17.5
set c_cp_unit 22.5
set c_cs_unit 25

# Floorplan, bottom to top: C_CN and C_CP with their top plates up, the
# input bus, a VSS rail, the CS row (the CS pair and C_TRIM), a VSS rail,
# the array row (the resistor array, M_CG and S_OUT), the output bus, VDDA,
# C_CS and C_BG. The CS pair sits under R_CS, so that R_CS meets the CS
# drains directly, and the array's RF ends meet M_CG. The gain-step room
# and the gate bias switches take the full height at the right.
set cap_top 49.5
set input_top 68.6
set rail_low 69.2
set cs_row 83.3
set array_rail 94.2
set array_row 103.5
set output_low 112.9
set vdda_low 124.3
set vdda_high 126.8
set cs_low 130.8
set array_left 8
set room_width 60

set upper {VSS1 OUTP VSS2 OUTN VSS3 NCS VBCG}
set lower {RFIN GN GP TIE TIEB TH THB VBN VBP VDDA}
# The gate tracks are as wide as RFIN for three rows of via2 under their drops
set track_width {RFIN 1.6 GN 1.6 GP 1.6 NCS 1.6 VBCG 1.6}

source [file join [file dirname [info script]] gate.tcl]

load lna_core
units microns
drc off

proc put {name device x y args} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$args
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2.0}]um [expr {$y - ($y1 - $y0) / 2.0}]um
    select clear
}

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc line {layer x y0 y1 {half 0.3}} {
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

# Metals over a rectangle, with the vias between them 0.2 um inside it
proc vias {x0 y0 x1 y1 low high} {
    set metals {m1 m2 m3 m4}
    set cuts {via1 via2 via3}
    for {set i [expr {$low - 1}]} {$i < $high} {incr i} {
        rect [lindex $metals $i] $x0 $y0 $x1 $y1
    }
    for {set i [expr {$low - 1}]} {$i < $high - 1} {incr i} {
        rect [lindex $cuts $i] [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    }
}

proc stack {x y low high} {
    vias [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}] $low $high
}

# Finger pitch that the kit's generator draws for a gate length
proc pitch {length} {
    expr {max($length, 0.19) + 0.29}
}

# Track centres: the output bus upward from output_low, the input bus down from input_top
set y $output_low
foreach name $upper {
    set width [expr {[dict exists $track_width $name] ? [dict get $track_width $name] : 0.8}]
    set track_y($name) [expr {$y + $width / 2.0}]
    set track_half($name) [expr {$width / 2.0}]
    set y [expr {$y + $width + 0.6}]
}
set y $input_top
foreach name $lower {
    set width [expr {[dict exists $track_width $name] ? [dict get $track_width $name] : 0.8}]
    set track_y($name) [expr {$y - $width / 2.0}]
    set track_half($name) [expr {$width / 2.0}]
    set y [expr {$y - $width - 0.6}]
}

# A terminal taken on metal3 to its track, with via2 cuts across the crossing
proc drop {track x y0 {half 0.3}} {
    set y1 $::track_y($track)
    set track_half $::track_half($track)
    lappend ::span($track) $x
    if {$y1 > $y0} {
        line m3 $x $y0 [expr {$y1 + $track_half}] $half
    } else {
        line m3 $x [expr {$y1 - $track_half}] $y0 $half
    }
    set cut [expr {max($half - 0.2, 0.2)}]
    rect via2 [expr {$x - $cut}] [expr {$y1 - $track_half + 0.2}] [expr {$x + $cut}] [expr {$y1 + $track_half - 0.2}]
}

# A strap on metal2 taken up through a via2 at y0, its lower edge, and on to its track
proc tap {track x y0} {
    rect via2 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] [expr {$y0 + 0.4}]
    drop $track $x $y0
}

# A VSS line on metal3 from y0 up through the two lower VSS tracks
proc shield {x y0} {
    line m3 $x $y0 [expr {$::track_y(VSS2) + 0.4}]
    foreach track {VSS1 VSS2} {
        lappend ::span($track) $x
        rect via2 [expr {$x - 0.2}] [expr {$::track_y($track) - 0.2}] [expr {$x + 0.2}] [expr {$::track_y($track) + 0.2}]
    }
}

# A terminal taken on metal3 up to the VDDA strap
proc vdda {x y0} {
    line m3 $x $y0 $::vdda_high
    rect via2 [expr {$x - 0.2}] [expr {$::vdda_low + 0.4}] [expr {$x + 0.2}] [expr {$::vdda_high - 0.4}]
}

proc ring {x y gw gh kind sides} {
    if {$kind eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    box ${x}um ${y}um ${x}um ${y}um
    # The kit's via drawing reads the box in internal units
    units internal
    sky130::guard_ring $gw $gh [dict merge $sky130::ruleset $types $sides]
    units microns
}

# Source on even strips, drain on odd ones, each on its own metal2 strap.
# The source strap may reach out to the left and the drain strap to the right.
proc straps {x y finger fingers pitch {source_reach 0} {drain_reach 0}} {
    set half [expr {$finger / 2.0}]
    set left [expr {$x - $fingers * $pitch / 2.0}]
    set right [expr {$x + $fingers * $pitch / 2.0}]
    set low [expr {$y - $half + 0.1}]
    set high [expr {$y + $half - 0.1}]
    rect m2 [expr {$left - 0.3 - $source_reach}] $low [expr {$right + 0.3}] [expr {$y - 0.4}]
    rect m2 [expr {$left - 0.3}] [expr {$y + 0.4}] [expr {$right + 0.3 + $drain_reach}] $high
    for {set k 0} {$k <= $fingers} {incr k} {
        set strip [expr {$left + $k * $pitch}]
        if {$k % 2 == 0} {
            rect via1 [expr {$strip - 0.13}] [expr {$low + 0.05}] [expr {$strip + 0.13}] [expr {$y - 0.5}]
        } else {
            rect via1 [expr {$strip - 0.13}] [expr {$y + 0.5}] [expr {$strip + 0.13}] [expr {$high - 0.05}]
        }
    }
}

# Gate bars over the poly contacts, widened outward for a via stack. Below
# 0.26 um (a pitch under 0.55 um) the kit alternates the contacts between
# the two ends of the fingers; above it each finger has both. Ends 1 puts a
# stack on the top bar only.
proc gates {x y finger fingers pitch contact gate_x {ends 2}} {
    set half [expr {$finger / 2.0}]
    set left [expr {$x - $fingers * $pitch / 2.0}]
    set near [expr {$half + $contact}]
    set far [expr {$half + $contact + 0.9}]
    set first [expr {$left + 0.5 * $pitch - 0.155}]
    set last [expr {$left + ($fingers - 0.5) * $pitch + 0.155}]
    if {$pitch >= 0.55 || $fingers == 1} {
        set spans [list -1 $first $last 1 $first $last]
    } else {
        set bottom_last [expr {$left + (($fingers - 1) / 2 * 2 + 0.5) * $pitch + 0.155}]
        set top_first [expr {$left + 1.5 * $pitch - 0.155}]
        set top_last [expr {$left + (($fingers - 2) / 2 * 2 + 1.5) * $pitch + 0.155}]
        set spans [list -1 $first $bottom_last 1 $top_first $top_last]
    }
    foreach {side from to} $spans {
        set edge [expr {$y + $side * $near}]
        rect m1 $from [expr {min($edge, $edge + $side * 0.23)}] $to [expr {max($edge, $edge + $side * 0.23)}]
        if {$ends == 2 || $side > 0} {
            rect m1 [expr {$gate_x - 0.4}] [expr {min($edge, $y + $side * $far)}] [expr {$gate_x + 0.4}] [expr {max($edge, $y + $side * $far)}]
            stack $gate_x [expr {$y + $side * ($near + 0.45)}] 1 3
        }
    }
}

# Dummy fingers beside a fingered device, every terminal on its outer strip.
# After an odd count the right pair is mirrored, so that the poly contacts
# still alternate between the ends.
proc dummies {name device x y finger fingers length contact} {
    set pitch [pitch $length]
    set half [expr {$finger / 2.0}]
    set offset [expr {($fingers / 2.0 + 1) * $pitch}]
    foreach side {-1 1} {
        set dx [expr {$x + $side * $offset}]
        put $name$side $device $dx $y w $finger l $length nf 2 guard 0
        set flip [expr {$side > 0 && $fingers % 2 ? -1 : 1}]
        if {$flip < 0} {
            select cell $name$side
            sideways
            select clear
        }
        rect m1 [expr {$dx - $pitch - 0.115}] [expr {$y - $half}] [expr {$dx + $pitch + 0.115}] [expr {$y + $half}]
        set bottom [list [expr {$dx - $flip * $pitch / 2.0 - 0.155}] [expr {$dx - $flip * $pitch / 2.0 + 0.155}]]
        set top [list [expr {$dx + $flip * $pitch / 2.0 - 0.155}] [expr {$dx + $flip * $pitch / 2.0 + 0.155}]]
        if {$pitch >= 0.55} {
            set bottom [list [lindex $bottom 0] [lindex $top 1]]
            set top $bottom
        }
        rect m1 [lindex $bottom 0] [expr {$y - $half - $contact - 0.23}] [lindex $bottom 1] [expr {$y - $half}]
        rect m1 [lindex $top 0] [expr {$y + $half}] [lindex $top 1] [expr {$y + $half + $contact + 0.23}]
    }
}

# Cuts that Magic draws in a contact area of a via layer: squares at a
# fixed pitch, centred, a border inside the area's edge
proc cuts {layer width height} {
    lassign [dict get {via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via3 {0.06 0.2 0.2}} $layer] border size space
    set count 1
    foreach side [list $width $height] {
        set count [expr {$count * int(($side - 2 * $border + $space) / ($size + $space) + 1e-6)}]
    }
    return $count
}

# A via on a gate feed, drawn and described
proc feed_via {device from to layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    gate::via $device $from $to $layer [cuts $layer [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

# A gate drop from its track up to y0, drawn and described to node, whose
# centre is at node_y
proc feed_drop {device track x y0 half node node_y} {
    drop $track $x $y0 $half
    set gate [lindex [dict get $gate::devices $device] 0]
    set y1 $::track_y($track)
    gate::via $device $gate drop via2 [cuts via2 [expr {2 * $half - 0.4}] [expr {2 * $::track_half($track) - 0.4}]]
    gate::wire $device drop $node m3 [format %.3f [expr {abs($node_y - $y1)}]] [expr {2 * $half}]
}

# A gate bar over the poly contacts of fingers first to last, step apart,
# of a row whose first strip is at left, described as fed from node feed.
# Returns the centre of its taps.
proc bar {device feed name left first last step low high} {
    set pitch [pitch $::cs_length]
    rect m1 [expr {$left + ($first - 0.5) * $pitch - 0.155}] $low [expr {$left + ($last - 0.5) * $pitch + 0.155}] $high
    gate::bar $device $feed $name [expr {($last - $first) / $step + 1}] [expr {$step * $pitch}] [format %.3f [expr {$high - $low}]]
    expr {$left + (($first + $last) / 2.0 - 0.5) * $pitch}
}

# Rows of a CS device, each with its dummies; returns the row centres
proc rows {name device x y fingers contact} {
    set centres {}
    for {set k 0} {$k < $::cs_rows} {incr k} {
        set row_y [expr {$y + ($k - ($::cs_rows - 1) / 2.0) * $::row_pitch}]
        put ${name}_$k $device $x $row_y w $::rf_finger l $::cs_length nf $fingers guard 0
        dummies ${name}_dummy_$k $device $x $row_y $::rf_finger $fingers $::cs_length $contact
        lappend centres $row_y
    }
    return $centres
}

# Straps of each row on metal2, each with a metal3 strip over it through a
# row of via2: the source strip on to a spine from source_from to source_to,
# the drain strip from drain_from to drain_to. The drain strap itself runs
# on from reach_from to reach_to.
proc row_straps {x centres fingers source_from source_to drain_from drain_to reach_from reach_to} {
    set pitch [pitch $::cs_length]
    set left [expr {$x - $fingers * $pitch / 2.0}]
    set right [expr {$x + $fingers * $pitch / 2.0}]
    foreach y $centres {
        straps $x $y $::rf_finger $fingers $pitch
        rect m2 $reach_from [expr {$y + 0.4}] $reach_to [expr {$y + 0.9}]
        rect m3 $source_from [expr {$y - 0.9}] $source_to [expr {$y - 0.4}]
        rect m3 $drain_from [expr {$y + 0.4}] $drain_to [expr {$y + 0.9}]
        rect via2 [expr {$left - 0.1}] [expr {$y - 0.85}] [expr {$right + 0.1}] [expr {$y - 0.45}]
        rect via2 [expr {$left - 0.1}] [expr {$y + 0.45}] [expr {$right + 0.1}] [expr {$y + 0.85}]
    }
}

# Gate bars of a CS device: one under the first row, one shared by each
# pair of rows (the top contacts of one and the bottom contacts of the
# next), one over the last. Each is fed at the centre of its taps by a via
# stack from a metal4 strap over the device, the strap from the gate's
# metal3 drop at the bottom bar. Returns the drop's top and the centre of
# its cuts.
proc row_gates {device x centres fingers contact} {
    set pitch [pitch $::cs_length]
    set left [expr {$x - $fingers * $pitch / 2.0}]
    set edge [expr {$::rf_finger / 2.0 + $contact}]
    set inner [expr {$::rf_finger / 2.0 + 0.04}]
    set strap [expr {$::cs_feed_width / 2.0}]
    set cut [expr {$strap - 0.4}]
    set count [llength $centres]
    set bottom [expr {[lindex $centres 0] - $edge - $::bar_width}]
    set top [expr {[lindex $centres end] + $edge + $::bar_width}]
    rect m4 [expr {$x - $strap}] [expr {$bottom - 2.1}] [expr {$x + $strap}] [expr {$top + 0.2}]
    for {set j 0} {$j <= $count} {incr j} {
        set below [expr {$j > 0 ? [lindex $centres [expr {$j - 1}]] : ""}]
        set above [expr {$j < $count ? [lindex $centres $j] : ""}]

        # Taps, bar and islands: bottom contacts are on odd fingers, top ones on even
        if {$below eq ""} {
            lassign {1 2} first step
            set low $bottom
            set high [expr {$above - $edge}]
            lassign [list [expr {$low - 0.1}] [expr {$above - $inner}]] m2_low m2_high
            lassign [list $low [expr {$above - 1.3}]] m3_low m3_high
        } elseif {$above eq ""} {
            lassign {2 2} first step
            set low [expr {$below + $edge}]
            set high $top
            lassign [list [expr {$below + $inner}] [expr {$high + 0.1}]] m2_low m2_high
            lassign [list [expr {$below + 1.2}] [expr {$high + 0.1}]] m3_low m3_high
        } else {
            lassign {1 1} first step
            set low [expr {$below + $edge}]
            set high [expr {$above - $edge}]
            lassign [list [expr {$below + $inner}] [expr {$above - $inner}]] m2_low m2_high
            lassign [list [expr {$below + 1.2}] [expr {$above - 1.2}]] m3_low m3_high
        }
        set last [expr {$fingers - ($fingers - $first) % $step}]
        set centre [expr {$left + (($first + $last) / 2.0 - 0.5) * $pitch}]
        rect m2 [expr {$x - $strap}] $m2_low [expr {$x + $strap}] $m2_high
        if {$j > 0} {
            rect m3 [expr {$x - $strap}] $m3_low [expr {$x + $strap}] $m3_high
        }

        # Stack: the bottom one lands on the drop's metal3 itself, which as
        # metal3 over 3 um wide keeps 0.4 um from the first source strip; its
        # via3, which carries all but that bar's share, runs on 2 um down the drop
        set via3_low [expr {$j == 0 ? $low - 2.0 : $m3_low + 0.04}]
        set via3_high [expr {$m3_high - 0.04}]
        set feed_y [expr {($via3_low + $via3_high) / 2.0}]
        if {$j == 0} {
            set drop_y $feed_y
        } else {
            gate::wire $device s[expr {$j - 1}].m4 s$j.m4 m4 [format %.3f [expr {$feed_y - $previous_y}]] $::cs_feed_width
        }
        set previous_y $feed_y
        set from [expr {$centre - $cut}]
        set to [expr {$centre + $cut}]
        feed_via $device s$j.m4 s$j.m3 via3 $from $via3_low $to $via3_high
        feed_via $device s$j.m3 s$j.m2 via2 $from [expr {max($m2_low, $m3_low + 0.05)}] $to [expr {min($m2_high, $m3_high) - 0.05}]
        feed_via $device s$j.m2 s$j.m1 via1 $from $low $to $high
        bar $device s$j.m1 b$j $left $first $last $step $low $high
    }
    list [expr {[lindex $centres 0] - 1.3}] $drop_y
}

# Pads of a high-po resistor centred on x y: top and bottom metal1
proc pad_y {y length side} {
    expr {$y + $side * ($length / 2.0 + 1.0)}
}

# MIM arrays: bottom plates merged on metal3, top plates bridged on metal4
# on the side of the array that faces the track (-1 below, 1 above), then
# taken to the track. Edge is the array's lower or upper edge; returns the
# array's low, high and right edges.
proc mim {name x edge unit columns rows track drop_x side {half 0.4} {bar_width 1.0}} {
    set pitch [expr {$unit + 3.06}]
    set array_width [expr {$columns * ($unit + 1.86) + ($columns - 1) * 1.2}]
    set array_height [expr {$rows * ($unit + 1.0) + ($rows - 1) * 1.2}]
    if {$side < 0} {
        set low $edge
    } else {
        set low [expr {$edge - $array_height}]
    }
    set high [expr {$low + $array_height}]
    put $name cap_mim_m3_1 [expr {$x + $array_width / 2.0}] [expr {$low + $array_height / 2.0}] w $unit l $unit nx $columns ny $rows
    rect m3 $x $low [expr {$x + $array_width}] $high
    if {$side < 0} {
        set stub [list [expr {$low - 0.5 - $bar_width}] [expr {$low + 2.2}]]
        set bar [list [expr {$low - 0.5 - $bar_width}] [expr {$low - 0.5}]]
    } else {
        set stub [list [expr {$high - 1.0}] [expr {$high + 1.0 + $bar_width}]]
        set bar [list [expr {$high + 1.0}] [expr {$high + 1.0 + $bar_width}]]
    }
    for {set i 0} {$i < $columns} {incr i} {
        set plate [expr {$x + 0.395 + $i * $pitch}]
        rect m4 [expr {$plate + 1}] [lindex $stub 0] [expr {$plate + 3}] [lindex $stub 1]
    }
    set bar_right [expr {max($x + 0.395 + ($columns - 1) * $pitch + 3, $drop_x + $half)}]
    rect m4 [expr {min($x + 1.395, $drop_x - $half)}] [lindex $bar 0] $bar_right [lindex $bar 1]
    set y1 $::track_y($track)
    set track_half $::track_half($track)
    lappend ::span($track) $drop_x
    line m4 $drop_x [expr {$y1 + $side * $track_half}] [lindex $bar [expr {$side < 0 ? 0 : 1}]] $half
    line m3 $drop_x [expr {$y1 - $track_half}] [expr {$y1 + $track_half}] $half
    set cut [expr {max($half - 0.2, 0.2)}]
    foreach via {via3 via2} {
        rect $via [expr {$drop_x - $cut}] [expr {$y1 - $track_half + 0.2}] [expr {$drop_x + $cut}] [expr {$y1 + $track_half - 0.2}]
    }
    list $low $high [expr {$x + $array_width}]
}

# Series links on metal2 bars outside the array's ring: 3 um metal1 stubs,
# 48 via1 a stub and a 2.4 um bar, for R_CG's and R_SRC's 1.7 mA
proc link {offset args} {
    set bar [expr {$::array_row + $offset}]
    set side [expr {$offset > 0 ? 1 : -1}]
    set xs {}
    foreach name $args {
        set x $::ux($name)
        lappend xs $x
        set pad [pad_y $::array_row $::unit_length $side]
        rect m1 [expr {$x - 1.5}] [expr {min($pad, $bar - 1.2)}] [expr {$x + 1.5}] [expr {max($pad, $bar + 1.2)}]
        rect via1 [expr {$x - 1.3}] [expr {$bar - 1.0}] [expr {$x + 1.3}] [expr {$bar + 1.0}]
    }
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 1.5}] [expr {$bar - 1.2}] [expr {[tcl::mathfunc::max {*}$xs] + 1.5}] [expr {$bar + 1.2}]
}

set rail_high [expr {$rail_low + 3}]
set array_rail_high [expr {$array_rail + 3}]

# Resistor array: one row of unit segments in one guard ring, a dummy at
# each end. R_CS sits near R_CG's centroid, R_SRC's units apart. Units
# next to each other join on their metal1 pads, the others on bars.
set y $array_row
set unit_pitch [expr {$unit_width + 0.48}]
set unit_half [expr {$unit_width / 2.0 - 0.02}]
set array_half [expr {5 * $unit_pitch - 0.24 + 0.83}]
set array_x [expr {$array_left + $array_half}]
put r_array res_high_po_5p73 $array_x $y w $unit_width l $unit_length nx 10 guard 1 viagl 100 viagr 100
foreach name {dummy_left r_cg1 r_cg2 r_src2 r_cs r_cg3 r_cg4 r_cg5 r_src1 dummy_right} i {0 1 2 3 4 5 6 7 8 9} {
    set ux($name) [expr {$array_x + ($i - 4.5) * $unit_pitch}]
}
set top_pad [pad_y $y $unit_length 1]
set bottom_pad [pad_y $y $unit_length -1]

# Dummies and the ring to the VSS rail below
foreach name {dummy_left dummy_right} side {-1 1} {
    set x $ux($name)
    set outer [expr {$x + $side * ($unit_half + 0.7)}]
    rect m1 [expr {min($outer, $x - $unit_half)}] [expr {$array_rail_high - 0.1}] [expr {max($outer, $x + $unit_half)}] [expr {$y + 3.7}]
}

link 5.0 r_src2 r_src1
link 7.8 r_cg2 r_cg3
foreach {first last} {r_cg1 r_cg2 r_cg3 r_cg5} {
    rect m1 [expr {$ux($first) - $unit_half}] [expr {$bottom_pad - 1.02}] [expr {$ux($last) + $unit_half}] [expr {$bottom_pad + 1.02}]
}

# R_SRC to VSS, 1.7 mA on the pad's full width of metal1
set x $ux(r_src2)
rect m1 [expr {$x - $unit_half}] [expr {$array_rail_high - 0.1}] [expr {$x + $unit_half}] $bottom_pad

# VDDCG to R_CG, 1.7 mA: 60 via1 and 36 via2 on the pad, 4 um of metal3
set x $ux(r_cg1)
vias [expr {$x - 2.6}] [expr {$top_pad - 0.9}] [expr {$x + 2.6}] [expr {$top_pad + 0.9}] 1 3
line m3 $x $top_pad $vdda_high 2.0
set vddcg_x $x

# R_CS: NCS up from the top pad, OUTN down from the bottom pad to the CS drains
set x $ux(r_cs)
vias [expr {$x - 2.6}] [expr {$top_pad - 0.9}] [expr {$x + 2.6}] [expr {$top_pad + 0.9}] 1 3
drop NCS $x $top_pad 2.5
vias [expr {$x - 2.6}] [expr {$bottom_pad - 0.9}] [expr {$x + 2.6}] [expr {$bottom_pad + 0.9}] 1 3
line m3 $x $bottom_pad [expr {$cs_row + 3}] 2.5
set bridge_x $x

# The CS pair in five rows each, sharing the row centres: sources on metal3
# spines at the outer ends, drains on metal3 strips that meet between the
# two devices under R_CS, gates on metal4 straps over their centres
set pitch [pitch $cs_length]
set csn_group [expr {($csn_row_fingers / 2.0 + 2) * $pitch + 0.145}]
set csp_group [expr {($csp_row_fingers / 2.0 + 2) * $pitch + 0.145}]
set csn_half [expr {$csn_row_fingers * $pitch / 2.0}]
set csp_half [expr {$csp_row_fingers * $pitch / 2.0}]
set cs_span [expr {$csn_group + 1.0 + 1.5 + $csp_group + 1.6}]
set ring_height [expr {($cs_rows - 1) * $row_pitch + $rf_finger + 2 * (0.205 + $bar_width + 0.6)}]
set outn_x [expr {$array_left - 2.6}]
set y $cs_row
set csn_x [expr {$bridge_x - ($cs_span + $csn_half - $csp_half) / 2.0}]
set csp_x [expr {$csn_x + $cs_span}]
set plate_left [expr {$csn_x + $csn_half + 0.6}]
set plate_right [expr {$csp_x - $csp_half - 0.6}]

# M_CSN, 120 fingers in rows of 24
set x $csn_x
# 3.96 ohm of gate resistance: 120 fingers of 423 ohm (3.52), the GN drop
# and its via2 0.22, stacks, strap and bars 0.22
gate::device m_csn gn sky130_fd_pr__nfet_01v8 $rf_finger $cs_length [dict get $contact_reach nfet_01v8]
set centres [rows m_csn nfet_01v8 $x $y $csn_row_fingers 0.16]
set low_row [lindex $centres 0]
set high_row [lindex $centres end]
set spine [expr {$x - $csn_half - 0.5}]
row_straps $x $centres $csn_row_fingers [expr {$spine - 1.6}] [expr {$x + $csn_half + 0.2}] \
    [expr {$x - $csn_half - 0.2}] $plate_left [expr {$outn_x - 1.0}] [expr {$x - $csn_half}]
lassign [row_gates m_csn $x $centres $csn_row_fingers 0.16] drop_top drop_y
feed_drop m_csn GN $x $drop_top [expr {$cs_feed_width / 2.0}] s0.m3 $drop_y
set csn_gate $x
ring $x $y [expr {2 * $csn_group + 2.0}] $ring_height p {viagl 100}
rect m1 [expr {$x - $csn_group - 1.2}] [expr {$rail_high - 0.1}] [expr {$x - $csn_group - 0.8}] $y
# VSSCS, 6.2 mA: 65 via1, five source straps with a row of 29 via2 each
# (1.24 mA), 0.5 um metal3 strips and a 1.6 um metal3 spine
rect m3 [expr {$spine - 1.6}] [expr {$low_row - 0.9}] $spine [expr {$high_row - 0.4}]
box [expr {$spine - 1.6}]um [expr {$low_row - 0.9}]um ${spine}um [expr {$low_row - 0.4}]um
label VSSCS c metal3

# OUTN to the output bus, along the M_CSN drain straps to the left edge
vias [expr {$outn_x - 1.0}] [expr {$low_row + 0.4}] [expr {$outn_x + 1.0}] [expr {$high_row + 0.9}] 2 3
drop OUTN $outn_x $high_row 1.0

# M_CSP, 220 fingers in rows of 44, in its own well. Each row ends on a
# source, because Magic's netlist gives a dummy on OUTN the whole OUTN
# diffusion on top of the fingers' own: 91 um2, 0.17 dB of the CS gain.
set x $csp_x
# 2.47 ohm of gate resistance: 220 fingers of 437 ohm (1.99), the GP drop
# and its via2 0.24, stacks, strap and bars 0.24
gate::device m_csp gp sky130_fd_pr__pfet_01v8 $rf_finger $cs_length [dict get $contact_reach pfet_01v8]
set centres [rows m_csp pfet_01v8 $x $y $csp_row_fingers 0.205]
set ring_x [expr {$x + $csp_group + 1.0}]
set link_x [expr {$ring_x + 1.8}]
set spine [expr {$x + $csp_half + 0.5}]
row_straps $x $centres $csp_row_fingers [expr {$x - $csp_half - 0.2}] [expr {$spine + 1.6}] \
    $plate_right [expr {$x + $csp_half + 0.2}] [expr {$x + $csp_half}] [expr {$link_x + 0.8}]
lassign [row_gates m_csp $x $centres $csp_row_fingers 0.205] drop_top drop_y
feed_drop m_csp GP $x $drop_top [expr {$cs_feed_width / 2.0}] s0.m3 $drop_y
set csp_gate $x
ring $x $y [expr {2 * $csp_group + 2.0}] $ring_height n {viagr 100}
rect nwell [expr {$x - $csp_group - 1.6}] [expr {$y - $ring_height / 2.0 - 0.6}] [expr {$x + $csp_group + 1.6}] [expr {$y + $ring_height / 2.0 + 0.6}]
stack $ring_x [expr {$low_row - 1.7}] 1 3
drop VDDA $ring_x [expr {$low_row - 1.7}]
# VDDCS, 6.2 mA: 115 via1, five source straps with a row of 53 via2 each
# (1.24 mA), 0.5 um metal3 strips and a 1.6 um metal3 spine
rect m3 $spine [expr {$low_row - 0.9}] [expr {$spine + 1.6}] [expr {$high_row - 0.4}]
box ${spine}um [expr {$low_row - 0.9}]um [expr {$spine + 1.6}]um [expr {$low_row - 0.4}]um
label VDDCS c metal3

# OUTN between the CS drains, 6.2 mA: each row's drain strap to its metal3
# strip through a row of via2 (29 and 53 cuts, 1.24 mA), the strips joined
# by a plate between the devices, with R_CS's line on it
rect m3 $plate_left [expr {$low_row + 0.4}] $plate_right [expr {$high_row + 0.9}]

# C_TRIM at the OUTN devices, its top plate from M_CSP's drain straps on metal4
vias [expr {$link_x - 0.8}] [expr {$low_row + 0.4}] [expr {$link_x + 0.8}] [expr {$high_row + 0.9}] 2 4
set plate_half [expr {$c_trim_side / 2.0 + 0.93}]
set x [expr {$link_x + 0.8 + 1.5 + $plate_half}]
put c_trim cap_mim_m3_1 $x $y w $c_trim_side l $c_trim_side
rect m4 [expr {$link_x - 0.8}] [expr {$y - 1.1}] [expr {$x - $c_trim_side / 2.0 + 0.5}] [expr {$y + 1.1}]
rect m3 [expr {$x - 2}] $rail_low [expr {$x + 2}] [expr {$y - $c_trim_side / 2.0}]
rect via2 [expr {$x - 1.8}] [expr {$rail_low + 0.2}] [expr {$x + 1.8}] [expr {$rail_high - 0.2}]
set trim_right [expr {$x + $plate_half}]

# M_CG beside the array, 30 fingers in one row, a gate bar on each side fed
# at the centre of its taps from the VBCG drop; its RFIN riser, at the
# right of its centre, clear of C_TRIM
set y $array_row
set cg_half [expr {$cg_fingers * 0.48 / 2.0}]
set cg_ring [expr {$cg_half + 0.145 + 1.0}]
set rfin_offset 4.5
set x [expr {max($array_x + $array_half + 3.2 + $cg_ring, $trim_right + 3.3 - $rfin_offset)}]
# 14.95 ohm of gate resistance: 30 fingers of 423 ohm (14.09), the VBCG
# drop and its via2 0.47, stacks and bars 0.40
gate::device m_cg VBCG sky130_fd_pr__nfet_01v8 $rf_finger $cs_length [dict get $contact_reach nfet_01v8]
put m_cg nfet_01v8 $x $y w $rf_finger l $cs_length nf $cg_fingers guard 0
ring $x $y [expr {2 * $cg_ring}] [expr {$rf_finger + 2 * (0.16 + $bar_width + 0.6)}] p {viagl 100}
set ring_x [expr {$x - $cg_ring}]
rect m1 [expr {$ring_x - 0.2}] [expr {$array_rail_high - 0.1}] [expr {$ring_x + 0.2}] [expr {$y - 2}]
# Straps of 0.5 um metal2 (1.4 mA), 31 via1: at most 1.0 mA of the 1.7 mA
# runs where no pad lies over them
straps $x $y $rf_finger $cg_fingers 0.48

# M_CG's gate: metal2 islands over the bars, the drop's metal3 across both
set left [expr {$x - $cg_half}]
set strap [expr {$cg_feed_width / 2.0}]
set cut [expr {$strap - 0.4}]
set top_low [expr {$y + 1.16}]
set top_high [expr {$top_low + $bar_width}]
set bottom_high [expr {$y - 1.16}]
set bottom_low [expr {$bottom_high - $bar_width}]
rect m2 [expr {$x - $strap}] [expr {$y + 1.04}] [expr {$x + $strap}] [expr {$top_high + 0.1}]
rect m2 [expr {$x - $strap}] [expr {$bottom_low - 0.1}] [expr {$x + $strap}] [expr {$y - 1.04}]
set top_y [expr {($y + 1.1 + $top_high) / 2.0}]
set bottom_y [expr {($bottom_low + $y - 1.1) / 2.0}]
feed_drop m_cg VBCG $x [expr {$bottom_low - 0.1}] $strap top.m3 $top_y
set top_x [bar m_cg top.m1 top $left 2 $cg_fingers 2 $top_low $top_high]
feed_via m_cg top.m3 top.m2 via2 [expr {$top_x - $cut}] [expr {$y + 1.1}] [expr {$top_x + $cut}] $top_high
feed_via m_cg top.m2 top.m1 via1 [expr {$top_x - $cut}] $top_low [expr {$top_x + $cut}] $top_high
gate::wire m_cg top.m3 bottom.m3 m3 [format %.3f [expr {$top_y - $bottom_y}]] $cg_feed_width
set bottom_x [bar m_cg bottom.m1 bottom $left 1 [expr {$cg_fingers - 1}] 2 $bottom_low $bottom_high]
feed_via m_cg bottom.m3 bottom.m2 via2 [expr {$bottom_x - $cut}] $bottom_low [expr {$bottom_x + $cut}] [expr {$y - 1.1}]
feed_via m_cg bottom.m2 bottom.m1 via1 [expr {$bottom_x - $cut}] $bottom_low [expr {$bottom_x + $cut}] $bottom_high

# OUTP from R_CG's last two units to the M_CG drain on a metal3 link, over
# VSS metal2 where it crosses R_SRC; 1.7 mA on 2 um, 75 via1 and 48 via2
# on each pad, 52 via2 over the left half of the drain strap
foreach name {r_cg4 r_cg5} {
    vias [expr {$ux($name) - 2.6}] [expr {$top_pad - 1.0}] [expr {$ux($name) + 2.6}] [expr {$top_pad + 1.0}] 1 3
}
set drain_right [expr {$x - $strap - 0.4}]
rect m3 [expr {$ux(r_cg4) - 2.6}] [expr {$top_pad - 1.0}] $drain_right [expr {$top_pad + 1.0}]
vias [expr {$left - 0.3}] [expr {$y + 0.4}] $drain_right [expr {$top_pad + 1.0}] 2 3
drop OUTP [expr {$x - $rfin_offset}] [expr {$y + 1.5}] 0.6

# VSS from the dummy between the RF links: metal2 under the OUTP link, a
# metal2 line between the pad rows, a metal3 line above the ring
set dummy_x $ux(dummy_right)
rect m2 [expr {$ux(r_src1) - 2.6}] [expr {$top_pad - 1.0}] $dummy_x [expr {$top_pad + 1.0}]
rect m2 [expr {$dummy_x - 2.6}] [expr {$y - 0.15}] [expr {$dummy_x + 2.6}] [expr {$top_pad + 1.0}]
rect via1 [expr {$dummy_x - 2.4}] [expr {$top_pad - 0.8}] [expr {$dummy_x + 2.4}] [expr {$top_pad + 0.8}]
rect m2 $dummy_x [expr {$y - 0.12}] [expr {$x + $cg_half + 0.3}] [expr {$y + 0.12}]
rect m3 [expr {$ux(r_cg3) - 2.8}] [expr {$y + 3.0}] [expr {$dummy_x + 0.8}] [expr {$y + 3.6}]
vias [expr {$dummy_x - 0.8}] [expr {$y + 2.9}] [expr {$dummy_x + 0.8}] [expr {$y + 3.7}] 1 3

# RFIN from R_SRC to the M_CG source on metal2 over the dummy and under the
# left half of the device, and down to the input bus from a pad under the
# right half; 1.7 mA on 2 um, 75 via1 on the pad, 52 via2 and 2 um of metal3
set x_src $ux(r_src1)
vias [expr {$x_src - 2.6}] [expr {$bottom_pad - 1.0}] [expr {$x_src + 2.6}] [expr {$bottom_pad + 1.0}] 1 2
rect m2 [expr {$x_src - 2.6}] [expr {$bottom_pad - 1.0}] [expr {$x - $strap - 0.4}] [expr {$bottom_pad + 1.0}]
vias [expr {$x + $strap + 0.4}] [expr {$bottom_pad - 1.0}] [expr {$x + $cg_half + 0.3}] [expr {$bottom_pad + 1.0}] 2 3
set rfin_x [expr {$x + $rfin_offset}]
drop RFIN $rfin_x [expr {$y - 1}] 1.0
set cg_right [expr {$x + $cg_ring + 0.3}]

# S_OUT beside M_CG, the switches' OUTN straps facing each other and a VSS
# line between each switch's OUTP and OUTN risers
set x [expr {$cg_right + 0.5 + 2.28}]
set half [expr {$out_finger / 2.0}]
put s_outn nfet_01v8_lvt $x $y w $out_finger l 0.15 nf $outn_fingers guard 1 viagl 100
rect m1 [expr {$x - 1.5}] [expr {$array_rail_high - 0.1}] [expr {$x - 0.95}] [expr {$y - 3}]
straps $x $y $out_finger $outn_fingers 0.48 1.6 1.6
gates $x $y $out_finger $outn_fingers 0.48 0.16 $x
tap OUTP [expr {$x - 1.98}] [expr {$y - 2}]
tap OUTN [expr {$x + 1.98}] [expr {$y + 1.6}]
drop TIE $x [expr {$y + $half + 0.61}]
shield $x [expr {$y + $half + 1.5}]
set rail_right [expr {$x + 2}]

set x [expr {$x + 7}]
set pitch [pitch $outp_length]
set edge [expr {$outp_fingers * $pitch / 2.0}]
put s_outp pfet_01v8_lvt $x $y w $out_finger l $outp_length nf $outp_fingers guard 1 viagr 100
straps $x $y $out_finger $outp_fingers $pitch 1.6 1.6
gates $x $y $out_finger $outp_fingers $pitch 0.205 $x 1
tap OUTN [expr {$x - $edge - 1.5}] [expr {$y - 2}]
tap OUTP [expr {$x + $edge + 1.5}] [expr {$y + 1.6}]
drop TIEB $x [expr {$y + $half + 0.655}]
shield $x [expr {$y + $half + 1.55}]
rect m1 [expr {$x + 1.8}] [expr {$y - 3.4}] [expr {$x + 4.7}] [expr {$y - 2.6}]
stack [expr {$x + 4.3}] [expr {$y - 3}] 1 3
vdda [expr {$x + 4.3}] [expr {$y - 3}]

# Room for the gain-step network: right of S_OUT, from the lower VSS rail
# to the output bus. OUTP, OUTN and NCS run along its top.
set room_left [expr {$x + 5.5}]
foreach track {VSS1 OUTP VSS2 OUTN VSS3 NCS} {
    lappend span($track) [expr {$room_left + $room_width}]
}

# Switches: S_BN and S_BP, each an NMOS and a PMOS, gates fed from above
set y $cs_row
set x [expr {$room_left + $room_width + 5}]
foreach {name device length fingers source drain gate width} [list \
    s_bn nfet_01v8_lvt $bn_switch_length 1 VBN GN TH $bn_switch_width \
    s_bnp pfet_01v8_lvt 0.35 $bn_switch_fingers VBN GN THB $bn_switch_width \
    s_bpn nfet_01v8 0.15 1 VBP GP TH $bp_switch_width \
    s_bpp pfet_01v8 0.15 1 VBP GP THB $bp_switch_width] {
    set half [expr {$width / 2.0}]
    set pitch [pitch $length]
    # Taps at the strap ends, clear of the gate drop
    set edge [expr {$fingers * $pitch / 2.0}]
    set reach [expr {max($edge - 0.1, 1.1)}]
    put $name $device $x $y w $width l $length nf $fingers guard 1 viagb 100
    if {[string match nfet* $device]} {
        set contact 0.16
        rect m1 [expr {$x - 0.4}] [expr {$rail_high - 0.1}] [expr {$x + 0.4}] [expr {$y - $half - 0.8}]
    } else {
        set contact 0.205
        set well_x [expr {$x + $reach + 1.4}]
        rect m1 [expr {$x - 0.4}] [expr {$y - $half - 1.5}] [expr {$well_x + 0.3}] [expr {$y - $half - 0.8}]
        stack $well_x [expr {$y - $half - 1.15}] 1 3
        drop VDDA $well_x [expr {$y - $half - 1.15}]
    }
    set strap_reach [expr {$reach + 0.1 - $edge}]
    straps $x $y $width $fingers $pitch $strap_reach $strap_reach
    gates $x $y $width $fingers $pitch $contact $x 1
    # A one-finger bottom bar alone is under metal1's minimum area
    rect m1 [expr {$x - 0.145}] [expr {$y - $half - $contact - 0.3}] [expr {$x + 0.145}] [expr {$y - $half - $contact}]
    tap $source [expr {$x - $reach}] [expr {$y - $half + 0.4}]
    tap $drain [expr {$x + $reach}] [expr {$y + $half - 0.8}]
    drop $gate $x [expr {$y + $half + $contact + 0.45}]
    set x [expr {$x + 6}]
}

# Gate resistors R_BN and R_BP
set y_r [expr {$y + 3.5}]
foreach {name length bottom top} [list r_bn $r_bn_length VBN GN r_bp $r_bp_length VBP GP] {
    put $name res_high_po_1p41 $x $y_r l $length guard 1 viagb 100
    set ring_low [expr {$y_r - $length / 2.0 - 2.6}]
    rect m1 [expr {$x - 0.4}] [expr {$rail_high - 0.1}] [expr {$x + 0.4}] $ring_low
    stack $x [pad_y $y_r $length -1] 1 3
    drop $bottom $x [pad_y $y_r $length -1]
    rect m1 $x [expr {[pad_y $y_r $length 1] - 0.4}] [expr {$x + 2.9}] [expr {[pad_y $y_r $length 1] + 0.4}]
    stack [expr {$x + 2.5}] [pad_y $y_r $length 1] 1 3
    drop $top [expr {$x + 2.5}] [pad_y $y_r $length 1]
    set x [expr {$x + 6}]
}

# VDDA from the strap down to the input bus, for the CS row's wells
set x [expr {$x - 2}]
drop VDDA $x $vdda_low 0.6
vdda $x $vdda_low
set width [expr {$x + 2}]

# Input capacitors under the CS gates, top plates up to the input bus.
# RFIN joins their bottom plates and rises from C_CP straight to the M_CG
# source, with its pin between.
set c_cn [mim c_cn 5 $cap_top $c_cn_unit 2 2 GN $csn_gate 1 [expr {$cs_feed_width / 2.0}]]
set x [expr {[lindex $c_cn 2] + 3.6}]
# C_CP's drop to GP stands on its first column's stub, since one beside the
# stub leaves a metal4 notch under 0.4 um
mim c_cp $x $cap_top $c_cp_unit 2 2 GP [expr {$x + 2.395}] 1 [expr {$cs_feed_width / 2.0}]
rect m3 [expr {[lindex $c_cn 2] - 1}] [expr {$cap_top - 6}] [expr {$x + 1}] $cap_top
drop RFIN $rfin_x [expr {$cap_top - 1}] 1.0

# C_CS above the output bus, NCS straight up from R_CS to a 3 um bar; C_BG beside it
set c_cs [mim c_cs 6 $cs_low $c_cs_unit 4 4 NCS $bridge_x -1 2.5 3.0]
set x [expr {[lindex $c_cs 2] + 4}]
mim c_bg $x $cs_low $c_bg_unit 2 2 VBCG [expr {$x + 20}] -1 [expr {$cg_feed_width / 2.0}]
rect m3 [expr {[lindex $c_cs 2] - 1}] [expr {$cs_low + 5}] [expr {$x + 1}] [expr {$cs_low + 8}]
set vss_top [expr {[lindex $c_cs 1] + 0.8}]
set height [expr {$vss_top + 3}]
rect m3 8 [lindex $c_cs 1] [expr {[lindex $c_cs 2] - 2}] $vss_top

# Rails and VDDA
foreach {low high right} [list $rail_low $rail_high $width $array_rail $array_rail_high $rail_right] {
    rect m1 0 $low $right $high
    rect m2 0 $low $right $high
    rect via1 0.5 [expr {$low + 0.5}] [expr {$right - 0.5}] [expr {$high - 0.5}]
    rect via2 0.5 [expr {$low + 0.5}] 2.5 [expr {$high - 0.5}]
}
rect m3 0 0 3 $height
rect m3 0 $vss_top $width $height
rect m2 0 $vdda_low $width $vdda_high

# Tracks, each as long as its net needs; the VSS ones start on the VSS spine
foreach track [concat $upper $lower] {
    set y $track_y($track)
    set half $track_half($track)
    set left [expr {[tcl::mathfunc::min {*}$span($track)] - 0.5}]
    set right [expr {[tcl::mathfunc::max {*}$span($track)] + 0.5}]
    if {[string match VSS* $track]} {
        rect m2 0 [expr {$y - $half}] $right [expr {$y + $half}]
        rect via2 0.5 [expr {$y - 0.2}] 2.5 [expr {$y + 0.2}]
    } else {
        rect m2 $left [expr {$y - $half}] $right [expr {$y + $half}]
    }
    if {$track ni {VSS1 VSS2 VSS3 GN GP NCS VDDA}} {
        box ${left}um [expr {$y - $half}]um [expr {$left + 0.4}]um [expr {$y + $half}]um
        label $track c metal2
    }
}

# Ports
set x $ux(r_src2)
box [expr {$x - 0.5}]um ${array_rail}um [expr {$x + 0.5}]um ${array_rail_high}um
label VSS c metal2
box 5um ${vdda_low}um 6um ${vdda_high}um
label VDDA c metal2
box [expr {$vddcg_x - 0.5}]um [expr {$vdda_high - 1}]um [expr {$vddcg_x + 0.5}]um ${vdda_high}um
label VDDCG c metal3

select top cell
port makeall
save lna_core
gds write lna_core

# Gate feeds of the RF devices, beside the GDS
gate::write lna_core.feeds
lassign [gate::read_feeds [gate::slurp lna_core.feeds]] devices elements
foreach device {m_csn m_csp m_cg} {
    puts [format "gate resistance of %s: %.2f ohm" $device [gate::device_ohm $devices $elements $device]]
}
quit -noprompt
